* SECAL start of the transistor run: the analog blocks at the lock codes, the loop open
*
* benches/transistor_run.py writes a top deck that includes the corner's header, the leaf cells,
* the run's own lock_start_run.spice (the code pins as sources, the arbiter's latch and .param
* tstop) and this file. The ring starts from RUN, the divider from SYNC, and the detector is held
* in reset, so its PFD is idle at every instant. Every node is saved: the run picks one instant to
* start the locked run from, and predicts the first FB edge after it.

VDDA VDDA 0 {vdd}
* one reference pulse sets the buffer's state and gives its delay; then REF_IN stays low
VREF REF_INS 0 pulse(0 {vdd} 10n 200p 200p 9.8n 1u)
RREF REF_INS REF_IN 1k

* the controls as the logic holds them in lock, but the detector in reset; the ring starts at
* 1 ns, the prescaler at 17.5 ns and the divider at 20 ns, so that PSC is low for about 4 ns
* before each FB rise and the start instant has room before the first comparison
VDCREN DCR_EN 0 {vdd}
VRUN RUN 0 pwl(0 0 1n 0 1.05n {vdd})
VSYNC SYNC 0 pwl(0 0 20n 0 20.05n {vdd})
VPSCR PSC_RSTB 0 pwl(0 0 17.5n 0 17.55n {vdd})
VPFDR PFD_RSTB 0 0
VN4 N4 0 {vdd}
VN3 N3 0 0
VN2 N2 0 0
VN1 N1 0 0
VN0 N0 0 0

.include loop_analog.sp

* the logic's input bridges as in the locked run, their outputs unused: each forces a time point
* 20 ps after every edge it sees, and without them the ring runs about 0.1 % slower than in the
* locked run (the step control sets the ring's frequency to that order)
Aadc [REF FCLK PSC SGN RUP RDN] [d_ref d_fclk d_psc d_sgn d_rup d_rdn] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* reltol 5e-4 where the cold start has 2e-3: at 2e-3 the ring at a fixed code wanders by
* +-0.06 % from one FB period to the next, eight times the settled proportional step; at 5e-4
* by +-0.014 %, for 1.6 times the iterations
.options method=trap reltol=5e-4 abstol=1e-10 vntol=1e-5 klu bypass=1
.tran 25p {tstop} 0 25p

.control
set num_threads=1
set filetype=binary
run
rusage all
write lock_start.raw all
.endc

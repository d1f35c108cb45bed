* SECAL transistor run: the whole transistor loop, started in lock
*
* Every analog block in transistors and the loop logic co-simulated, as in benches/loop.sp, but
* with no reset and no wake: benches/transistor_run.py compiles the logic with its registers
* preset from a locked snapshot, and writes a top deck that includes the corner's header, the leaf
* cells, the run's own loop_locked_run.spice (.param tstop tref0, the d_cosim model and the
* nodes' initial values from benches/lock_start.sp) and this file. The .ic values hold the nodes
* during the operating point only, so each device's internal nodes start consistent with them.

VDDA VDDA 0 {vdd}
* the reference as in the cold start, its first edge placed at the predicted FB edge plus the
* intended phase error
VREF REF_INS 0 pulse(0 {vdd} {tref0} 200p 200p 9.8n 20n)
RREF REF_INS REF_IN 1k
VRST RST_N 0 {vdd}
VSTBY STBY 0 0

.include loop_analog.sp
.include loop_logic.sp

* the logic's outputs: one bridge a pin, written by the run, inverting where the wrapper inverts
* (benches/loop_cosim.sv, OUT_MASK); ramps as in the cold start
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model dac_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=50p t_fall=50p

* reltol 5e-4 where the cold start has 2e-3: at 2e-3 the ring at a fixed code wanders by
* +-0.06 % from one FB period to the next, eight times the settled proportional step; at 5e-4
* by +-0.014 %, for 1.6 times the iterations
.options method=trap reltol=5e-4 abstol=1e-10 vntol=1e-5 klu bypass=1
.tran 25p {tstop} 0 25p

.control
set num_threads=1
set filetype=binary
save v(ref) v(fclk) v(ck) v(vr) v(bbup) v(sgn) v(dith) v(lock) v(psc) i(vdda)
run
rusage all
write loop_locked.raw v(ref) v(fclk) v(ck) v(vr) v(bbup) v(sgn) v(dith) v(lock) v(psc) i(vdda)
.endc

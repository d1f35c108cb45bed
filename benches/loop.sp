* SECAL whole transistor loop: cold start to lock at N = 16, then held locked
*
* Every analog block in transistors (cells/secal_analog.spice), the loop logic (rtl/) co-simulated
* by d_cosim and Icarus through benches/loop_cosim.sv. benches/secal.py (bench loop) writes a top
* deck in the run folder that includes, in this order:
*   the corner's model header (it sets .param vdd) and the leaf cells (signoff's, or design-time);
*   the run's own include, loop_run.spice, with the values that vary:
*     .param tstop=...   longest simulated time
*     .param tspan=...   how long the run goes on after the lock pin rises
*     .model secal_rtl d_cosim simulation="ivlng" sim_args=["<run folder>/secal_rtl"]
*   this file.
* It writes loop.raw (the nets the bench reads) and the logic writes loop_logic.txt.
*
* Simulation speed (design review F4; docs/design.md, the loop deck): each choice below was timed
* on a short probe of this deck with rusage, and none changes what a block does.

.include ../cells/bbpd.spice
.include ../cells/secal_analog.spice

* --- supplies and pins ------------------------------------------------------------------------
* every analog block on VDDA (its current is the power figure); the bridges are ideal
VDDA VDDA 0 {vdd}
* 50 MHz CMOS reference from a driver of about 2x strength (1 kohm), 200 ps edges at its source
VREF REF_INS 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
RREF REF_INS REF_IN 1k
* rst_n: high for 1 ns, low until 20 ns, then high: the falling edge is what the RTL's asynchronous
* reset flops act on in the co-simulation (FCLK and PSC do not run yet). Lock time counts from 20 ns.
VRST RST_N 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 20n 0 20.1n {vdd})
VSTBY STBY 0 0

Xana REF_IN DCR_EN RUN PSC_RSTB PFD_RSTB SYNC N4 N3 N2 N1 N0
+ BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7
+ BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7
+ FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH
+ PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+ REF FCLK PSC SGN RUP RDN BBUP CK VR VDDA 0 secal_analog

* the logic's pins: REF, FCLK and PSC each a clock root with its route (a dfrtp_1 CLK pin and
* 150 um of met3 for REF; a clkbuf_16 A pin and 100 um of met2 for FCLK and PSC), and the
* detector's outputs each a dfrtp_1 D pin and 150 um of met1
CREFPIN REF 0 34f
CFCLKPIN FCLK 0 27.4f
CPSCPIN PSC 0 27.4f
CSGNPIN SGN 0 28f
CRUPPIN RUP 0 28f
CRDNPIN RDN 0 28f

* BAND_V comes from the logic (the vernier walk while locked: design review F9, F19); the search
* leaves it low (v = 0, every sub-unit on)

* --- the logic ---------------------------------------------------------------------------------
* clocks and detector outputs into the logic, at mid-supply. The delay is not seen by the analog
* loop (the logic acts on PSC edges and the phase is compared in the PFD); 20 ps rather than 1 ps
* lets the time point the bridge forces after each edge fall on a normal step.
Aadc [REF FCLK PSC SGN RUP RDN RST_N STBY]
+ [d_ref d_fclk d_psc d_sgn d_rup d_rdn d_rst_n d_stby] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

Alogic [d_ref d_fclk d_psc d_sgn d_rup d_rdn d_rst_n d_stby]
+ [d_lock d_irq d_dcr_en d_run d_psc_rstb d_pfd_rstb d_sync d_n4 d_n3 d_n2 d_n1 d_n0
+ d_band_t14 d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0] secal_rtl

* the logic's outputs onto the analog pins, full swing. The ramp only shapes the input of each
* block's own input inverter, which restores the edge.
Adac [d_lock d_irq d_dcr_en d_run d_psc_rstb d_pfd_rstb d_sync d_n4 d_n3 d_n2 d_n1 d_n0
+ d_band_t14 d_band_t13 d_band_t12 d_band_t11 d_band_t10 d_band_t9 d_band_t8 d_band_t7
+ d_band_t6 d_band_t5 d_band_t4 d_band_t3 d_band_t2 d_band_t1 d_band_t0
+ d_band_v15 d_band_v14 d_band_v13 d_band_v12 d_band_v11 d_band_v10 d_band_v9 d_band_v8
+ d_band_v7 d_band_v6 d_band_v5 d_band_v4 d_band_v3 d_band_v2 d_band_v1 d_band_v0
+ d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11 d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_dith
+ d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0]
+ [LOCK IRQ DCR_EN RUN PSC_RSTB PFD_RSTB SYNC N4 N3 N2 N1 N0
+ BAND_T14 BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7
+ BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8
+ BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7
+ FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH
+ PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
* the lock pin and IRQ load nothing
RLOCK LOCK 0 1meg
RIRQ IRQ 0 1meg

* --- analysis ----------------------------------------------------------------------------------
* trap (no numerical damping of the ring); KLU; reltol 2e-3; device bypass (12 % less load time).
* Largest step 25 ps: the ring near 800 MHz runs 0.13 to 0.16 % slow against a 2.5 ps step at
* every corner (40 ps: 0.55 % slow; 30 ps: 0.24 %), for 4 % more iterations than 40 ps.
.options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 klu bypass=1
.tran 25p {tstop} 0 25p
.csparam tstop={tstop}
.csparam tspan={tspan}
.csparam vth={vdd/2}

.control
set num_threads=1
set filetype=binary
save v(ref) v(fclk) v(lock) v(ck) v(vr) i(vdda) v(rst_n) v(sync)
* to the lock pin's rise; on for tspan; if lock is down then, on to its next rise and again for
* tspan; the run ends there or at tstop
stop when v(lock) > $&vth
run
let done = 0
while done = 0
  let tl = time[length(time)-1]
  if tl >= tstop - 1e-9
    let done = 1
  else
    let tlim = tl + tspan
    delete all
    stop when time > $&tlim
    resume
    let vl = v(lock)[length(time)-1]
    let tl = time[length(time)-1]
    if vl > vth
      let done = 1
    else
      if tl >= tstop - 1e-9
        let done = 1
      else
        delete all
        stop when v(lock) > $&vth
        resume
      end
    end
  end
end
rusage all
write loop.raw v(ref) v(fclk) v(lock) v(ck) v(vr) i(vdda) v(rst_n) v(sync)
.endc

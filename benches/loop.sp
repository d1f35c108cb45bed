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
*   this file, which includes loop_analog.sp (the analog blocks and the logic's pin loads),
*   loop_logic.sp (the co-simulated logic and its input bridges) and loop_dac.sp (its outputs).
* It writes loop.raw (the nets the bench reads) and the logic writes loop_logic.txt.
*
* Simulation speed (design review F4; docs/design.md, the loop deck): each choice below was timed
* on a short probe of this deck with rusage, and none changes what a block does.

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

.include loop_analog.sp

* --- the logic ---------------------------------------------------------------------------------
.include loop_logic.sp
.include loop_dac.sp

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

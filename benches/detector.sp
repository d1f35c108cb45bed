SECAL detector bench: static phase error of the bang-bang detector, searched from both sides (transistors, one mismatch sample)
* Each test is one comparison in its own transient: REF rises at t0, FB (also FCLK) tau later,
* and SGN is read after FCLK's fall, the strobe. Before each test the arbiter's output latch holds
* the decision of its search's side (.ic on lu and ld): FB late for search a, which starts at
* tau = +50 ps, FB early for search b, from -50 ps. SGN high moves tau down by 160 ps x 0.5^j,
* low moves it up, ten tests a search: it reaches 320 ps either side of its start and ends within
* 0.31 ps of the balance point. A detector that decides in every cycle ends at the same point
* from both sides. One that holds its decision over a dead zone [o - D, o + D] is always tested
* from the held side, so a ends at o - D and b at o + D, and spe_ps reads |o| + D.
* reltol 1e-3 with a largest step of 1 ns: the pulse edges are breakpoints, and the ends came
* within 0.94 ps of those at reltol 1e-5 and 20 ps steps (three samples at each corner).
.include ../cells/bbpd.spice

.param held=1         $ latch before the test: 1 FB late (BBUP high), 0 FB early
.param tedge=75p      $ 0-100 % edges of REF and FB (60 ps 10-90 %)
.param rsrc=500       $ source resistance of REF, FB and RSTB (a 4x logic driver)
.param t0=1n          $ REF's rising edge
.param thalf=10n      $ half period at 50 MHz: FCLK falls, and the retimer samples, thalf after FB rises
.csparam vsup={vdd}
.csparam tedge={tedge}
.csparam t0={t0}
.csparam thalf={thalf}

Vdd vdd 0 {vdd}
Vrstb rstbs 0 pwl(0 0 0.3n 0 0.4n {vdd})
Rrstb rstbs rstb {rsrc}
Vref refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thalf-tedge} {2*thalf})
Vfb fbs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thalf-tedge} {2*thalf})
Rref refs ref {rsrc}
Rfb fbs fb {rsrc}

Xdet ref fb rstb fb rup rdn sgn bbup bbdn vdd 0 bbpd
.ic v(xdet.xarb.lu)={held*vdd} v(xdet.xarb.ld)={(1-held)*vdd}

* RUP, RDN, SGN: a D pin of sky130_fd_sc_hd__dfrtp_1 (2.0 fF) and 150 um of met1 at 0.17 fF/um
Crup rup 0 28f
Crdn rdn 0 28f
Csgn sgn 0 28f

* BBUP load: the DCR's BBUP buffer, its first inverter with the second as that one's load and the
* bank's gates on bbi lumped (about 330 fF with their wire), and 20 fF of wire to the DCR (115 um
* of met1). It stands for the dcr instance, which doubled the run time; benches/measure/det.py
* holds its charge to the dcr's own on every run (bbup_load_ratio).
Vvr vr 0 {0.85*vdd}
XBU1N bbux bbup 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XBU1P bbux bbup vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XBU2N bbui bbux 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 ad=4.3848 as=4.3848 pd=30.82 ps=30.82
XBU2P bbui bbux vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18
Cbbux bbux 0 28f
Cbbui bbui 0 330f
Cbbup bbup 0 20f

.option reltol=1e-3

.control
save v(sgn)
setplot new
set search = $curplot
let width = thalf - tedge
let period = 2 * thalf
let tstop = t0 + thalf + 1.5n
let tests = 10
let side = 0
while side < 2
  if side = 1
    alterparam held = 0
    reset
  end
  let tau = 50 - 100 * side
  let step = 160
  let j = 0
  while j < tests
    let delay = t0 + tau * 1e-12
    alter @vfb[pulse] = [ 0 $&vsup $&delay $&tedge $&tedge $&width $&period ]
    tran 2p $&tstop 0 1n
    let sg = v(sgn)[length(v(sgn)) - 1]
    set late = "$&sg"
    set done = $curplot
    setplot $search
    destroy $done
    let tau = tau - step * (2 * ($late gt vsup / 2) - 1)
    let step = step / 2
    let j = j + 1
  end
  if side = 0
    let thr_a_ps = tau
  else
    let thr_b_ps = tau
  end
  let side = side + 1
end
let threshold_ps = (thr_a_ps + thr_b_ps) / 2
let hold_ps = (thr_b_ps - thr_a_ps) / 2
let spe_ps = max(abs(thr_a_ps), abs(thr_b_ps))
echo "thr_a_ps = $&thr_a_ps"
echo "thr_b_ps = $&thr_b_ps"
echo "threshold_ps = $&threshold_ps"
echo "hold_ps = $&hold_ps"
echo "spe_ps = $&spe_ps"
.endc
.end

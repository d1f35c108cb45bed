SECAL detector bench: static phase error of the bang-bang detector, searched from both sides (transistors, one mismatch sample)
* The detector (pfd, arbiter, retimer) sits in a bang-bang search of its own. REF and FB are
* 50 MHz edges of equal shape (tanh of a sine: 60 ps 10-90 % edges, 50 % duty) through equal
* source resistances; FB is also FCLK (as in the loop, where both are the divider output: FCLK
* falls half a period after FB rises, the strobe). FB lags REF by d (node d, 1 V = 100 ps).
*
* Two successive-approximation searches run one after the other in the same transient (so on the
* same mismatch sample), design review F6:
*   search a: from tau = +50 ps (FB late), cycles 1 to 2*ntest
*   search b: from tau = -50 ps (FB early), cycles 2*ntest+1 to 4*ntest
* Cycles alternate: a preset cycle with FB treset = 500 ps late (search a) or early (search b),
* which leaves the detector holding that side's decision, then a test cycle with FB at the
* search's tau. After each test's strobe, SGN moves tau against itself by step0 * ratio^j (test
* j): SGN high (FB late) moves tau down. With step0 = 80 ps and ratio 0.5, ten tests reach
* +-160 ps about the start and end within 0.16 ps of the point where the decision changes.
* A detector that decides in every cycle ends at the same point from both sides. One that holds
* its last decision over a dead zone [o - D, o + D] is always tested from the held side, so
* search a ends at o - D and search b at o + D, and spe_ps reads |o| + D; a point beyond the
* reach reads about 110 ps or more. Either fails the row when it passes 80 ps.
*     thr_a_ps, thr_b_ps   the two ends (> 0: the detector balances with FB late)
*     threshold_ps         their mean (the offset the model takes), hold_ps half their distance
*     spe_ps               max(|thr_a_ps|, |thr_b_ps|)
* Run by signoff at each corner with mismatch samples; alone: benches/measure/det.py.
.include ../cells/bbpd.spice

.param tper=20n       $ REF period (50 MHz)
.param tedge=60p      $ 10-90 % edge time of REF and FB
.param kedge={2.197/(2*3.14159265*tedge/tper)}
.param rsrc=500       $ source resistance of REF and FB (a 4x logic driver)
.param start=50p      $ the searches start at +start (a) and -start (b)
.param treset=500p    $ FB offset of each preset cycle, on the search's own side
.param step0=80p      $ first step of tau
.param ratio=0.5      $ step ratio, test to test
.param ntest=10       $ tests a search
.param ctau=1p        $ tau nodes
.param twin=2n        $ area of one update window (pulse of 1 V): the step's current flows in it
.param tend={(4*ntest+0.9)*tper}

Vdd vdd 0 {vdd}
Vrstb rstb 0 pwl(0 0 4n 0 4.1n {vdd})
* REF: rising edges at k*tper; FB: the same shape, d later
Bref refs 0 V={vdd}/2*(1+tanh({kedge}*sin(2*3.14159265*time/{tper})))
Bfb fbs 0 V={vdd}/2*(1+tanh({kedge}*sin(2*3.14159265*(time-v(d)*100p)/{tper})))
Rref refs ref {rsrc}
Rfb fbs fb {rsrc}

* --- the schedule; every change falls at 0.75 of a cycle (FB low, after the strobe)
* m = 1 in preset cycles (odd), 0 in test cycles (even): low from 1.75 to 2.75 tper, period 2 tper
Vm m 0 pulse(1 0 {1.75*tper} 0.1n 0.1n {tper-0.1n} {2*tper})
* side = +1 for search a, -1 for search b (switches after the last test of a has moved tau a)
Vside side 0 pwl(0 1 {(2*ntest+0.85)*tper} 1 {(2*ntest+0.85)*tper+0.1n} -1)
* update window after each test's strobe: 0.7 tper + 2.2 ns in every test cycle
Vw w 0 pulse(0 1 {2.7*tper} 0.2n 0.2n {twin-0.2n} {2*tper})
* FB lag: the side's preset offset, or the active search's tau
Bd d 0 V=v(m)*v(side)*{treset/100p} + (1-v(m))*((1+v(side))/2*v(taua) + (1-v(side))/2*v(taub))
* the searches: in each window, tau moves by -step_j x (2 SGN/vdd - 1) (units of 100 ps);
* j counts the tests of each search from 0
Bta 0 taua I={ctau/twin}*v(w)*(1+v(side))/2*{step0/100p}*exp(ln({ratio})*floor((time-2*{tper})/(2*{tper})))*(1-2*v(sgn)/{vdd})
Btb 0 taub I={ctau/twin}*v(w)*(1-v(side))/2*{step0/100p}*exp(ln({ratio})*floor((time-(2*{ntest}+2)*{tper})/(2*{tper})))*(1-2*v(sgn)/{vdd})
Cta taua 0 {ctau}
Ctb taub 0 {ctau}

* --- the detector; FCLK = FB
Xdet ref fb rstb fb rup rdn sgn bbup bbdn vdd 0 bbpd
* loads: the logic's inputs and wiring
Crup rup 0 5f
Crdn rdn 0 5f
Csgn sgn 0 5f
* BBUP drives the DCR's proportional legs, each at its own gate by NAND(PROP[k], BBUP): ten
* minimum NAND2 (P 0.84, N 0.84 in series, BBUP's NMOS next to the output) lumped as one of ten
* times the width, every PROP bit high (the largest load: 22 fF against 14 fF with every bit
* low, by charge at tt), each output on its leg's gate (~2 fF, 20 fF lumped); ~20 fF of wire to
* the bank (estimate until the DCR is drawn). BBDN goes to the retimer only: wire.
Vprop prop 0 {vdd}
XLp1 nlo bbup vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XLp2 nlo prop vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XLn1 nlo bbup nlx 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15
XLn2 nlx prop 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15
Cleg nlo 0 20f
Cbbup bbup 0 20f
Cbbdn bbdn 0 3f
* probes of the schedule for the control section
Vptend ptend 0 {tend}
Vptmid ptmid 0 {(2*ntest+0.83)*tper}

.ic v(taua)={start/100p} v(taub)={-start/100p}
* reltol 1e-4: the edges are smooth sources without breakpoints; at the default 1e-3 the step
* placement on them moved a decision by up to 4 ps (docs/failures.md). Largest step 100 ps: the
* ends moved by at most 0.31 ps against 50 ps (three mismatch samples at tt), in 0.7 of the time;
* 200 ps moved them by up to 0.9 ps.
.option reltol=1e-4
.tran 10p {tend} 0 100p

.control
run
meas tran t_end find v(ptend) at=1n
meas tran t_mid find v(ptmid) at=1n
meas tran ta_mid find v(taua) at=$&t_mid
meas tran ta_end find v(taua) at=$&t_end
meas tran tb_end find v(taub) at=$&t_end
let thr_a_ps = ta_end * 100
let thr_b_ps = tb_end * 100
* search a must have ended before search b began
let a_moved_ps = abs(ta_end - ta_mid) * 100
let threshold_ps = (thr_a_ps + thr_b_ps) / 2
let hold_ps = (thr_b_ps - thr_a_ps) / 2
let spe_ps = abs(thr_a_ps)
if abs(thr_b_ps) > spe_ps
  let spe_ps = abs(thr_b_ps)
end
echo "thr_a_ps = $&thr_a_ps"
echo "thr_b_ps = $&thr_b_ps"
echo "a_moved_ps = $&a_moved_ps"
echo "threshold_ps = $&threshold_ps"
echo "hold_ps = $&hold_ps"
echo "spe_ps = $&spe_ps"
.endc
.end

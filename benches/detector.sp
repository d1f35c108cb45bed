SECAL detector bench: static phase error of the bang-bang detector (transistors, one mismatch sample)
* The detector (pfd, arbiter, retimer) sits in a bang-bang search loop of its own: REF and FB are
* 50 MHz edges of equal shape (tanh of a sine: 60 ps 10-90 % edges, 50 % duty) through equal
* source resistances; FB is also FCLK (as in the loop, where both are the divider output: FCLK
* falls half a period after FB rises). FB lags REF by tau, held on node tau (1 V = 100 ps). After
* each strobe the sampled sign SGN moves tau against itself (SGN high: FB late, so FB earlier) by
* a step that shrinks by the ratio r each cycle, from step0: a successive approximation that
* settles where the detector says UP and DN equally often. With r = 0.75 the reach is
* step0 / (1 - r) = 120 ps, and after ncyc = 36 cycles the step is below 0.01 ps.
*     spe_ps = |tau| at the end        (tau > 0: the detector balances with FB late)
* A threshold beyond the reach reads as about 120 ps, which fails the row.
* Run by signoff at each corner with mismatch samples; alone: benches/measure/det.py.
.include ../cells/bbpd.spice

.param tper=20n       $ REF period (50 MHz)
.param tedge=60p      $ 10-90 % edge time of REF and FB
.param kedge={2.197/(2*3.14159265*tedge/tper)}
.param rsrc=500       $ source resistance of REF and FB (a 4x logic driver)
.param step0=30p      $ first step of tau, one cycle
.param ratio=0.75     $ step ratio, cycle to cycle
.param ncyc=36        $ search cycles
.param ten={tper*1.5+1n}   $ search starts after the first strobe (FB edge at tper, strobe tper/2 on)
.param tau0=0        $ start of tau (another start checks that no band holds the decision)
.param ctau=1p        $ tau node: the search current is ctau x step rate
.param tend={ten+ncyc*tper}

Vdd vdd 0 {vdd}
Vrstb rstb 0 pwl(0 0 4n 0 4.1n {vdd})
* REF: rising edges at k*tper; FB: the same shape, tau later
Bref refs 0 V={vdd}/2*(1+tanh({kedge}*sin(2*3.14159265*time/{tper})))
Bfb fbs 0 V={vdd}/2*(1+tanh({kedge}*sin(2*3.14159265*(time-v(tau)*100p)/{tper})))
Rref refs ref {rsrc}
Rfb fbs fb {rsrc}
* the search: d(tau)/dt = -(step rate) x (2 SGN/vdd - 1); the step rate is step0/tper (in
* units of 100 ps) from ten on, shrinking by ratio per cycle
Btau 0 tau I={ctau}*u(time-{ten})*{step0/100p/tper}*exp(ln({ratio})*(time-{ten})/{tper})*(1-2*v(sgn)/{vdd})
Ctau tau 0 {ctau}
* the detector; FCLK = FB
Xdet ref fb rstb fb rup rdn sgn bbup bbdn vdd 0 bbpd
* loads: the logic's inputs and wiring; BBUP also drives the DCR's proportional bank
Crup rup 0 5f
Crdn rdn 0 5f
Csgn sgn 0 5f
Cbbup bbup 0 15f
Cbbdn bbdn 0 3f
* probe of the end time for the control section
Vptend ptend 0 {tend}

.ic v(tau)={tau0/100p}
* reltol 1e-4: the edges are smooth sources without breakpoints; at the default 1e-3 the step
* placement on them moved a decision by up to 4 ps (docs/failures.md)
.option reltol=1e-4
.tran 10p {tend} 0 50p

.control
run
meas tran t_end find v(ptend) at=1n
meas tran tau_end find v(tau) at=$&t_end
let threshold_ps = tau_end * 100
let spe_ps = abs(threshold_ps)
echo "threshold_ps = $&threshold_ps"
echo "spe_ps = $&spe_ps"
.endc
.end

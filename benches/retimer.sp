SECAL retimer bench (design review R3): pulses 150 ps wide and 1 ps apart give the right decision
* The arbiter and the retimer, driven as the PFD drives them near lock: UP and DN pulses 150 ps
* wide at 50 % that rise dt = 1 ps apart and fall 1 ps apart, so the loser's pulse outlasts the
* winner's. FCLK rises with the later pulse (FB = FCLK) and falls half a period (10 ns) later:
* the strobe. Five cycles, 20 ns apart, test both orders and both flips, and that the edge
* detectors are cleared after each strobe while the latch holds:
*   cycle 0: UP first   cycle 1: DN first   cycle 2: DN first   cycle 3: UP first
*   cycle 4: no pulses (RUP = RDN = 0, SGN = BBUP = 1 held)
* Checked in each cycle: BBUP 5 ns before the strobe (settled), and RUP, RDN, SGN after it.
*   r3_fail = number of wrong values (0 passes); r3_ok = 1 when r3_fail = 0
* Run through benches/measure/det.py, which adds the header, the cells and BBUP's load (the dcr
* itself, wired by name from its .subckt line).
.param tr=40p        $ pulse edges at the source, 0 to 100 %
.param tw=110p       $ flat top: 50 % width tw + tr = 150 ps
.param dt=1p         $ lead of the first pulse
.param tp=20n        $ cycle
.param rpfd=2k       $ UP and DN source: the PFD output inverter at mid-swing, 1.8 k down and 2.5 k up (tt)
.param rdiv=500      $ FCLK source: the divider's output stage (a 4x logic driver)
Vdd vdd 0 {vdd}
* UP leads in cycles 0 and 3, DN in cycles 1 and 2
Vup ups 0 pwl(0 0 {1*tp} 0 {1*tp+tr} {vdd} {1*tp+tr+tw} {vdd} {1*tp+2*tr+tw} 0
+ {2*tp+dt} 0 {2*tp+dt+tr} {vdd} {2*tp+dt+tr+tw} {vdd} {2*tp+dt+2*tr+tw} 0
+ {3*tp+dt} 0 {3*tp+dt+tr} {vdd} {3*tp+dt+tr+tw} {vdd} {3*tp+dt+2*tr+tw} 0
+ {4*tp} 0 {4*tp+tr} {vdd} {4*tp+tr+tw} {vdd} {4*tp+2*tr+tw} 0)
Vdn dns 0 pwl(0 0 {1*tp+dt} 0 {1*tp+dt+tr} {vdd} {1*tp+dt+tr+tw} {vdd} {1*tp+dt+2*tr+tw} 0
+ {2*tp} 0 {2*tp+tr} {vdd} {2*tp+tr+tw} {vdd} {2*tp+2*tr+tw} 0
+ {3*tp} 0 {3*tp+tr} {vdd} {3*tp+tr+tw} {vdd} {3*tp+2*tr+tw} 0
+ {4*tp+dt} 0 {4*tp+dt+tr} {vdd} {4*tp+dt+tr+tw} {vdd} {4*tp+dt+2*tr+tw} 0)
Rup ups up {rpfd}
Rdn dns dn {rpfd}
* FCLK: rises with the pulses, falls 10 ns later (the strobe)
Vfclk fclks 0 pulse(0 {vdd} {tp} 50p 50p {tp/2-50p} {tp})
Rfclk fclks fclk {rdiv}
Xarb up dn bbup bbdn vdd 0 arbiter
Xret up dn bbup bbdn fclk rup rdn sgn vdd 0 retimer
* RUP, RDN, SGN: a D pin of sky130_fd_sc_hd__dfrtp_1 (2.0 fF) and 150 um of met1 at 0.17 fF/um
Crup rup 0 28f
Crdn rdn 0 28f
Csgn sgn 0 28f
* BBUP: the dcr (added), and 20 fF of wire to its bank (115 um of met1)
Cbbup bbup 0 20f
* largest step 50 ps and reltol 1e-4: at 100 ps and the default reltol the edge detectors missed
* their set at ff, which 20 ps steps and 100 ps pulses do not
.option reltol=1e-4
.tran 5p 121n 0 50p

.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
* expected BBUP (and SGN), RUP and RDN in cycles 0 to 4
let wb = 0 * vector(5)
let wu = 0 * vector(5)
let wd = 0 * vector(5)
let wb[0] = 1
let wb[1] = 0
let wb[2] = 0
let wb[3] = 1
let wb[4] = 1
let wu[0] = 1
let wu[3] = 1
let wd[1] = 1
let wd[2] = 1
let fails = 0
let k = 0
while k < 5
  let tset = (k + 1) * 20e-9 + 5e-9
  let tout = (k + 1) * 20e-9 + 11e-9
  meas tran b_k find v(bbup) at=$&tset
  meas tran u_k find v(rup) at=$&tout
  meas tran d_k find v(rdn) at=$&tout
  meas tran s_k find v(sgn) at=$&tout
  let fails = fails + ((b_k gt vh) ne wb[k]) + ((u_k gt vh) ne wu[k]) + ((d_k gt vh) ne wd[k]) + ((s_k gt vh) ne wb[k])
  let k = k + 1
end
let r3_ok = fails eq 0
echo "r3_fail = $&fails"
echo "r3_ok = $&r3_ok"
.endc
.end

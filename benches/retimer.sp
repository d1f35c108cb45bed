SECAL retimer bench (design review R3): pulses 150 ps wide and 1 ps apart give the right decision
* The arbiter and the retimer, driven as the PFD drives them near lock: UP and DN pulses 150 ps
* wide (50 % to 50 %, 40 ps edges) that rise dt = 1 ps apart and fall 1 ps apart, so the loser's
* pulse outlasts the winner's. FCLK rises with the later pulse (FB = FCLK) and falls half a
* period (10 ns) later: the strobe. Five cycles, 20 ns apart, test both orders and both flips,
* and that the edge detectors are cleared after each strobe while the latch holds:
*   cycle 0: UP first   cycle 1: DN first   cycle 2: DN first   cycle 3: UP first
*   cycle 4: no pulses (RUP = RDN = 0, SGN = BBUP = 1 held)
* Checked in each cycle: BBUP 5 ns before the strobe (settled), and RUP, RDN, SGN after it.
*   r3_fail = number of wrong values (0 passes); r3_ok = 1 when r3_fail = 0
.param tr=40p        $ pulse edges, 0 to 100 %
.param tw=110p       $ flat top: 50 % width tw + tr = 150 ps
.param dt=1p         $ lead of the first pulse
.param tp=20n        $ cycle
Vdd vdd 0 {vdd}
* UP leads in cycles 0 and 3, DN in cycles 1 and 2
Vup up 0 pwl(0 0 {1*tp} 0 {1*tp+tr} {vdd} {1*tp+tr+tw} {vdd} {1*tp+2*tr+tw} 0
+ {2*tp+dt} 0 {2*tp+dt+tr} {vdd} {2*tp+dt+tr+tw} {vdd} {2*tp+dt+2*tr+tw} 0
+ {3*tp+dt} 0 {3*tp+dt+tr} {vdd} {3*tp+dt+tr+tw} {vdd} {3*tp+dt+2*tr+tw} 0
+ {4*tp} 0 {4*tp+tr} {vdd} {4*tp+tr+tw} {vdd} {4*tp+2*tr+tw} 0)
Vdn dn 0 pwl(0 0 {1*tp+dt} 0 {1*tp+dt+tr} {vdd} {1*tp+dt+tr+tw} {vdd} {1*tp+dt+2*tr+tw} 0
+ {2*tp} 0 {2*tp+tr} {vdd} {2*tp+tr+tw} {vdd} {2*tp+2*tr+tw} 0
+ {3*tp} 0 {3*tp+tr} {vdd} {3*tp+tr+tw} {vdd} {3*tp+2*tr+tw} 0
+ {4*tp+dt} 0 {4*tp+dt+tr} {vdd} {4*tp+dt+tr+tw} {vdd} {4*tp+dt+2*tr+tw} 0)
* FCLK: rises with the pulses, falls 10 ns later (the strobe)
Vfclk fclk 0 pulse(0 {vdd} {tp} 50p 50p {tp/2-50p} {tp})
Xarb up dn bbup bbdn vdd 0 arbiter
Xret up dn bbup bbdn fclk rup rdn sgn vdd 0 retimer
* loads: the logic's inputs
Crup rup 0 5f
Crdn rdn 0 5f
Csgn sgn 0 5f
* BBUP drives the DCR's proportional legs, each at its own gate by NAND(PROP[k], BBUP): ten
* minimum NAND2 lumped as one of ten times the width, every PROP bit high (the largest load),
* and ~20 fF of wire (estimate); BBDN goes to the retimer only (as in benches/detector.sp)
Vprop prop 0 {vdd}
XLp1 nlo bbup vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XLp2 nlo prop vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XLn1 nlo bbup nlx 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15
XLn2 nlx prop 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15
Cleg nlo 0 20f
Cbbup bbup 0 20f
Cbbdn bbdn 0 3f
.tran 5p 121n 0 20p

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

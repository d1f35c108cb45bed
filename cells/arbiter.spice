* arbiter: SECAL bang-bang decision (mutual-exclusion element and output latch), paper III.A.
* Mutex: cross-coupled NANDs n1 = NAND(UP, n2), n2 = NAND(DN, n1). The first input to rise pulls
* its node low and locks the other out; with both up within a few ps the pair regenerates from
* its metastable point (~0.9 V) with tau ~ 25 ps at tt.
* Buffers s1 = NOT n1, s2 = NOT n2: the same load on n1 and n2 whatever the latch holds (a latch
* driven straight from n1/n2 loaded them by its state and gave ~1 ps of hysteresis), and a
* threshold just below the metastable level, so a half-resolved mutex barely sets the latch.
* Output latch: NOR SR latch, ld = NOR(s1, lu), lu = NOR(s2, ld); s1 high (UP won) sets lu, and
* the latch holds the last decision until the opposite one. BBUP = lu, BBDN = ld, each through
* the same two-inverter buffer (BBUP high: REF's edge came first).
* The decision must be made while UP and DN are both high (the PFD's least width, >= 150 ps):
* when both fall the mutex returns to n1 = n2 = 1 and the latch keeps its state. The set path
* (mutex, buffer, set NMOS, latch) is sized for 1 ps in 150 ps pulses at ss; the Seitz filter and
* AOI latch of the first cut needed ~30 ps in 150 ps pulses (docs/failures.md).
* The circuit is symmetric; mismatch of the mutex pair is input offset (3 sigma <= 40 ps).
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt arbiter UP DN BBUP BBDN VDD VSS
* --- mutex: NANDs at 3x minimum, the input device on top of the stack, the cross-coupled one
* at the bottom (full gate drive while regenerating)
XPa1 n1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPa2 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNa1 n1 UP na VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNa2 na n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XPb1 n2 DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPb2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNb1 n2 DN nb VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNb2 nb n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* --- buffers: P:N = 2:1 (trip point ~0.8 V, below the mutex's metastable level)
XPs1 s1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNs1 s1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs2 s2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNs2 s2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- NOR latch: strong set NMOS (1.26) so a grant flips it in ~30 ps; weak hold NMOS (0.42);
* series PMOS at 1.26
XPl1 l1 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPl2 lu ld l1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNl1 lu s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNl2 lu ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPm1 m1 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPm2 ld lu m1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNm1 ld s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNm2 ld lu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- output buffers, BBUP and BBDN alike (same stages, same load on the latch): two inverters
* each, BBUP = lu buffered (high: UP won), BBDN = ld buffered. Each latch node carries one first
* stage of the size the single output inverter had, so the latch sees the same load on both
* nodes whatever BBUP drives. BBUP drives the DCR's ten NAND(PROP[k], BBUP) gates: 14 fF of
* input with every PROP bit low to 22 fF with every bit high (ten minimum NAND2 inputs, measured
* by charge at tt), ~20 fF of wire (estimate) and the retimer's two gates. The single inverter
* (P 1.68 / N 0.84) gave BBUP 395 ps rise and 342 ps fall (10-90 %) at ss on that load.
* first stage: FO ~4 into the second
XPbu1 bu1 lu VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNbu1 bu1 lu VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* second stage: P:N = 2.5 for equal edges; 112 ps rise, 97 ps fall (10-90 %) at ss on the largest load
* (P 10.5 / N 4.2 bought only 9 ps more)
XPbu2 BBUP bu1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XNbu2 BBUP bu1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
* BBDN: the same two stages on ld
XPbd1 bd1 ld VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNbd1 bd1 ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPbd2 BBDN bd1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15
XNbd2 BBDN bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
* wire loads
Cwn1 n1 VSS 0.5f
Cwn2 n2 VSS 0.5f
Cws1 s1 VSS 0.5f
Cws2 s2 VSS 0.5f
Cwlu lu VSS 1f
Cwld ld VSS 1f
Cwb1 bu1 VSS 2f
Cwd1 bd1 VSS 2f
Cwbu BBUP VSS 3f
Cwbd BBDN VSS 3f
.ends arbiter

* arbiter: SECAL bang-bang decision (mutual-exclusion element and output latch), paper III.A.
* Mutex: cross-coupled NANDs n1 = NAND(UP, n2), n2 = NAND(DN, n1). The first input to rise pulls
* its node low and locks the other out; with both up within a few ps the pair regenerates from
* its metastable point (~0.9 V) with tau ~ 25 ps at tt.
* Buffers s1 = NOT n1, s2 = NOT n2: the same load on n1 and n2 whatever the latch holds (a latch
* driven straight from n1/n2 loaded them by its state and gave ~1 ps of hysteresis), and a
* threshold just below the metastable level, so a half-resolved mutex barely sets the latch.
* Output latch: NOR SR latch, ld = NOR(s1, lu), lu = NOR(s2, ld); s1 high (UP won) sets lu, and
* the latch holds the last decision until the opposite one. BBUP = NOT ld, BBDN = NOT lu
* (BBUP high: REF's edge came first).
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
* --- output inverters: drive the retimer and the DCR's proportional bank (~15 fF)
XPou BBUP ld VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNou BBUP ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPod BBDN lu VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNod BBDN lu VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* wire loads
Cwn1 n1 VSS 0.5f
Cwn2 n2 VSS 0.5f
Cws1 s1 VSS 0.5f
Cws2 s2 VSS 0.5f
Cwlu lu VSS 1f
Cwld ld VSS 1f
Cwbu BBUP VSS 1.5f
Cwbd BBDN VSS 1.5f
.ends arbiter

* arbiter: SECAL bang-bang decision, a NAND mutex and an output latch (paper, III.A).
* n1 = NAND(UP, n2), n2 = NAND(DN, n1): the first input to rise pulls its node low and locks the
* other out; inputs within a few ps leave the pair at its metastable point, which it leaves with
* tau 15 ps at tt and ss, 11 ps at ff. s1 = NOT n1 and s2 = NOT n2 set a latch (lu, ld) that
* holds the last decision until the opposite one; BBUP = lu and BBDN = ld, buffered alike. The
* decision must be made while UP and DN are both high (>= 150 ps): when both fall the mutex
* returns to n1 = n2 = 1 and the latch keeps its state.
* The mutex is LVT so that it regenerates at ss and cold, where a regular pair near its
* metastable point (~0.75 V) has almost no overdrive: tau 131 ps at ss and -40 C against 50 ps.
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), every device with its own contacted
* source and drain. Wire loads: 0.55 x each net's device capacitance with the junctions (mean
* over the swing at tt, benches/measure/det.py --net-caps arbiter).
.subckt arbiter UP DN BBUP BBDN VDD VSS
* mutex: input NMOS on top, the cross-coupled one at the bottom with full gate drive; 2.52 so
* that the stack's degeneration and the buffers' load stay small against the pair's gm; the input
* PMOS minimum, since it only restores the node after the pulse
XPa1 n1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa2 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNa1 n1 UP na VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNa2 na n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPb1 n2 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNb1 n2 DN nb VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNb2 nb n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* buffers: P:N = 2:1 puts the trip point below the metastable level, so a half-resolved mutex
* barely sets the latch; the same load on n1 and n2 whatever the latch holds
XPs1 s1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNs1 s1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs2 s2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNs2 s2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch: cross-coupled inverters set by 1.68 NMOS against their 0.84 PMOS, so the far side flips
* through one PMOS (a NOR latch's series PMOS missed 150 ps pulses at ss and -40 C)
XPl lu ld VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNl lu ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPm ld lu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm ld lu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNls lu s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNms ld s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output buffers, BBUP and BBDN alike, so the latch sees the same load on both nodes whatever
* BBUP drives. BBUP drives the dcr's input buffer (20 fC a rising edge at tt, whatever the PROP
* word) and ~20 fF of wire; first stage FO ~4 into the second
XPbu1 bu1 lu VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbu1 bu1 lu VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage: P:N = 2.5 for equal edges
XPbu2 BBUP bu1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XNbu2 BBUP bu1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPbd1 bd1 ld VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbd1 bd1 ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbd2 BBDN bd1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XNbd2 BBDN bd1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* wire loads
Cwn1 n1 VSS 6.2f
Cwup UP VSS 1.7f
Cwn2 n2 VSS 6.2f
Cwna na VSS 2.1f
Cwdn DN VSS 1.7f
Cwnb nb VSS 2.1f
Cws1 s1 VSS 2f
Cws2 s2 VSS 2f
Cwlu lu VSS 3.4f
Cwld ld VSS 3.4f
Cwbu1 bu1 VSS 7.7f
Cwbbup BBUP VSS 3.8f
Cwbd1 bd1 VSS 7.7f
Cwbbdn BBDN VSS 3.9f
.ends arbiter

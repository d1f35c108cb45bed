* prescaler: SECAL /8 prescaler, three TSPC /2 stages in ripple (CK -> q1 -> q2 -> q3).
* A TSPC /2 is a 9-device flop whose stage 1 inverts its own output (out+ = NOT out), so its output
* never holds its level across its clock edge and the 9T flop's output dip does not arise.
* q3 floats for two CK periods at a time while q2 is low, so a keeper holds it and two inverters
* take PSC out of the cell, sized for the logic's clock root and its routed wire.
* RSTB low: stage 2 is cleared synchronously by q1 (stage 1 keeps running while CK runs), so q2
* stops low, stage 3's clock stops, and a pull-down holds q3 low; PSC rises on the first rise of
* q2 after RSTB rises (1 to 3 CK cycles later). PSC's edges are not phase-critical (they clock
* the counters and the DCR code).
* Junctions: every device is one finger with a contacted source and drain of its own,
* ad = as = 0.29 um x W and pd = ps = 2 (W + 0.29 um), stacks included.
* Wire loads: each internal net carries 0.55 x its device capacitance (extraction factor 0.65),
* the gate, overlap and junction capacitances of the devices on it averaged over a running
* transient at tt, CK 0.8 GHz (python3 benches/measure/div.py --wire-loads).
.subckt prescaler CK RSTB PSC VDD VSS

* rstb inverter
XPs rstbb RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNs rstbb RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1: /2 on CK, up to 2 GHz at ff and 1.2 GHz at ss
XP11 a1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP12 x1 CK a1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN11 x1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13 y1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN12 y1 x1 a2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN13 a2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP14 q1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN14 q1 y1 a3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN15 a3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* stage 2: /2 on q1; stage 1 is NOR(q2, rstbb) for the synchronous clear
XP21 b1 rstbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP22 b2 q2 b1 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP23 x2 q1 b2 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN21 x2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN22 x2 rstbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP24 y2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN23 y2 x2 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN24 b3 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP25 q2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN25 q2 y2 b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN26 b4 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3: /2 on q2; the pull-down holds q3 in reset
XP31 c1 q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XP32 x3 q2 c1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN31 x3 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP33 y3 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN32 y3 x3 c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN33 c2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP34 q3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN34 q3 y3 c3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN35 c3 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XN36 q3 rstbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper on q3: long devices, about a fifth of stage 3's drive
XPh q3 q3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNh q3 q3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage: fanout about 3 into a driver for the clock root and its wire (about 30 fF)
XPo1 q3b q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNo1 q3b q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPo2 PSC q3b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNo2 PSC q3b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wire loads
Cwa1 a1 VSS 0.9f
Cwa2 a2 VSS 0.8f
Cwa3 a3 VSS 0.7f
Cwb1 b1 VSS 0.9f
Cwb2 b2 VSS 0.7f
Cwb3 b3 VSS 0.5f
Cwb4 b4 VSS 0.5f
Cwc1 c1 VSS 0.6f
Cwc2 c2 VSS 0.5f
Cwc3 c3 VSS 0.7f
Cwq1 q1 VSS 2.5f
Cwq2 q2 VSS 2.3f
Cwq3 q3 VSS 3.2f
Cwq3b q3b VSS 4.8f
Cwrstbb rstbb VSS 1.4f
Cwx1 x1 VSS 0.9f
Cwx2 x2 VSS 1f
Cwx3 x3 VSS 0.7f
Cwy1 y1 VSS 1.4f
Cwy2 y2 VSS 1f
Cwy3 y3 VSS 1.2f
.ends prescaler

* prescaler: SECAL /8 prescaler, three TSPC /2 stages in ripple (CK -> q1 -> q2 -> PSC).
* A TSPC /2 is a 9-device flop whose stage 1 inverts its own output: out+ = NOT out. A /2 output
* never holds its level across its clock edge, so the 9T flop's output dip does not arise.
* RSTB low: stage 2 is cleared synchronously by q1 (stage 1 keeps running while CK runs), so q2
* stops low, stage 3's clock stops, and a pull-down holds PSC low; PSC rises on the first rise
* of q2 after RSTB rises (1 to 3 CK cycles later). PSC edges are not phase-critical (they clock
* the counters and the DCR code); ripple delay is ~3 flop delays after CK.
* Devices: 32 MOSFETs. Wire loads: C on each internal net ~0.55 x its device capacitance
* (extraction factor 0.65).
.subckt prescaler CK RSTB PSC VDD VSS
* --- RSTB inverter ---
XPs rstbb RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNs rstbb RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- stage 1: /2 on CK (up to 2 GHz at ff, 1.2 GHz at ss) ---
XP11 a1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP12 x1 CK a1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN11 x1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 y1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN12 y1 x1 a2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN13 a2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 q1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN14 q1 y1 a3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN15 a3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* --- stage 2: /2 on q1; stage 1 is NOR(q2, rstbb) for the synchronous clear ---
XP21 b1 rstbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP22 b2 q2 b1 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP23 x2 q1 b2 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN21 x2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN22 x2 rstbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP24 y2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN23 y2 x2 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN24 b3 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP25 q2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN25 q2 y2 b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN26 b4 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- stage 3: /2 on q2, drives PSC (logic clock pin, ~5 fF); pull-down holds PSC in reset ---
XP31 c1 PSC VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP32 x3 q2 c1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN31 x3 PSC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP33 y3 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN32 y3 x3 c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN33 c2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP34 PSC y3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN34 PSC y3 c3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN35 c3 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN36 PSC rstbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- wire loads ---
Cwx1 x1 VSS 0.8f
Cwy1 y1 VSS 0.8f
Cwq1 q1 VSS 1.5f
Cwx2 x2 VSS 0.8f
Cwy2 y2 VSS 0.5f
Cwq2 q2 VSS 1f
Cwx3 x3 VSS 0.5f
Cwy3 y3 VSS 0.5f
Cwp PSC VSS 1.5f
Cwr rstbb VSS 1f
.ends prescaler

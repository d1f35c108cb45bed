* pfd: SECAL tri-state phase-frequency detector (REF and FB rising edges).
* Each side is a dynamic edge-triggered flop with D = 1 (5 devices) and an output inverter:
*   node a: precharged high while its input is low and RST is low; RST pulls it low
*   node b: discharges (output high) when the input rises with a high, recharges when a falls
* so UP rises on REF's edge and falls on RST; it cannot rise again before REF has gone low.
* The two sides are one layout, mirrored: any asymmetry here is static phase error.
* Reset: RST = NOR(bu, bd), delayed by a long-channel inverter, then NAND with RSTB, so that
* RSTB low holds RST high (cleared). The delay gives UP and DN a least width (>= 150 ps at ff)
* for the arbiter and the retimer's edge detectors; the loop is 6 stages (<= 0.6 ns at ss).
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt pfd REF FB RSTB UP DN VDD VSS
* --- REF side ---
* precharge of au: two PMOS in series (RST, REF), so RST never fights it
XPua1 au1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPua2 au REF au1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNua au RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* evaluation of bu: REF and au in series; sized so bu falls in ~30 ps
XPub bu au VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNub1 bu REF bu1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNub2 bu1 au VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* output inverter: drives the arbiter (3 gates) and the retimer's edge detector
XPuo UP bu VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNuo UP bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* --- FB side (mirror) ---
XPda1 ad1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPda2 ad FB ad1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNda ad RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPdb bd ad VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNdb1 bd FB bd1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNdb2 bd1 ad VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPdo DN bd VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNdo DN bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* --- reset: both set -> x0 high -> (delay) x1 low -> RST high ---
* NOR of bu, bd: series PMOS, min NMOS
XPr1 r1 bu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPr2 x0 bd r1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNr1 x0 bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNr2 x0 bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* delay inverter: L = 0.3 sets the least pulse width: 232 ps at ff, 305 tt, 412 ss; FB edge
* to DN low 0.53 ns at ss (L = 0.5 gave 0.61 ns there)
XPd x1 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XNd x1 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
* RST = NAND(x1, RSTB): high when both set (after the delay) or while RSTB is low
XPn1 RST x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPn2 RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNn1 RST x1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNn2 n1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* wire loads
Cwau au VSS 1f
Cwad ad VSS 1f
Cwbu bu VSS 1f
Cwbd bd VSS 1f
Cwu UP VSS 1.5f
Cwd DN VSS 1.5f
Cwx0 x0 VSS 1f
Cwx1 x1 VSS 1f
Cwr RST VSS 1.5f
.ends pfd

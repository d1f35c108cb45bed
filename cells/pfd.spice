* pfd: SECAL tri-state phase-frequency detector (REF and FB rising edges).
* Each side is a dynamic flop with D = 1 and an output inverter: node a is precharged while its
* input and RST are low, and pulled low by RST; node b discharges when the input rises with a
* high. UP rises on REF's edge and falls on RST, and cannot rise again before REF has gone low.
* The two sides are one layout, mirrored: any asymmetry here is static phase error.
* Reset: RST = NAND(NOT NOR(bu, bd), RSTB), so RSTB low holds RST high (cleared). The loop from
* the later edge through RST to both outputs low gives UP and DN their least width (>= 150 ps at
* ff) and sets the reset time (<= 0.6 ns at ss).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), every device with its own contacted
* source and drain. Wire loads: 0.55 x each net's device capacitance with the junctions (mean
* over the swing at tt, benches/measure/det.py --net-caps pfd).
.subckt pfd REF FB RSTB UP DN VDD VSS
* REF side: precharge of au through two series PMOS (RST, REF), so RST never fights it
XPua1 au1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPua2 au REF au1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNua au RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bu: evaluates through REF and au in series; the 1.68 precharge restores it within the reset
* loop, loaded by the output inverter and the NOR
XPub bu au VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNub1 bu REF bu1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNub2 bu1 au VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter: the arbiter's 2.52 LVT input and the retimer's edge detector, ~12 fF with
* wire; ~1.8 k down and 2.5 k up at mid-swing (tt), so 150 ps pulses keep their flat top
XPuo UP bu VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNuo UP bu VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* FB side (mirror)
XPda1 ad1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPda2 ad FB ad1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNda ad RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdb bd ad VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNdb1 bd FB bd1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdb2 bd1 ad VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdo DN bd VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNdo DN bd VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* reset: x0 = NOR(bu, bd), series PMOS at 1.68 for x0's rise
XPr1 r1 bu VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPr2 x0 bd r1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNr1 x0 bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNr2 x0 bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay stage x1 = NOT x0, minimum: least width 218 ps at ff and reset 0.53 ns at ss (at L = 0.3,
* with the junctions and the arbiter's load, 0.67 ns at ss)
XPd x1 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd x1 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RST = NAND(x1, RSTB): high when both sides are set, or while RSTB is low
XPn1 RST x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPn2 RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNn1 RST x1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNn2 n1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
Cwau1 au1 VSS 0.59f
Cwrst RST VSS 3.2f
Cwau au VSS 2.1f
Cwref REF VSS 0.95f
Cwbu bu VSS 4.3f
Cwbu1 bu1 VSS 0.79f
Cwup UP VSS 1.3f
Cwad1 ad1 VSS 0.59f
Cwad ad VSS 2.1f
Cwfb FB VSS 0.95f
Cwbd bd VSS 4.2f
Cwbd1 bd1 VSS 0.79f
Cwdn DN VSS 1.3f
Cwr1 r1 VSS 1f
Cwx0 x0 VSS 1.4f
Cwx1 x1 VSS 1.6f
Cwrstb RSTB VSS 1.3f
Cwn1 n1 VSS 0.79f
.ends pfd

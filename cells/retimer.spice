* retimer: SECAL retimer (paper III.A): edge detectors and one sampling strobe (FCLK falling).
* Edge detectors: NOR latches su/sd set by an UP/DN pulse (>= 150 ps) and cleared by a short
* pulse clr just after each strobe, so a pulse of any width is held ("stretched") until the next
* strobe: no dead zone. The strobe samples, in TSPC flops clocked on fb = NOT FCLK (a rising
* edge at FCLK's fall):
*   RUP = su AND BBUP, RDN = sd AND BBDN (the AND is folded into each flop's first stage),
*   SGN = BBUP,
* and holds them for one FCLK cycle. Near lock UP and DN pulse within ~1 ns of FCLK's rise,
* about half a reference period before the strobe, so the arbiter has settled long before.
* The flops are dynamic for half an FCLK cycle at most (10 ns at 50 MHz); each output has a
* static inverter so the logic's wiring cannot disturb a floating node.
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), every device with its own contacted
* source and drain. Wire loads: 0.55 x each net's device capacitance with the junctions (mean
* over the swing at tt, benches/measure/det.py --net-caps retimer).
.subckt retimer UP DN BBUP BBDN FCLK RUP RDN SGN VDD VSS
* --- strobe: fb = NOT FCLK (the flops' clock); x1 = NOT fb; x2 = NOT x1, slow (L = 1.5);
* clr = NOR(x1, x2) is high from x1 falling to x2 rising: a ~300 ps pulse after the strobe
* (L = 0.5 gave a 100 ps runt that did not clear the edge detectors: docs/failures.md)
XPk fb FCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNk fb FCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XPx1 x1 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNx1 x1 fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPx2 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNx2 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPc1 c1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPc2 clr x2 c1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNc1 clr x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNc2 clr x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- edge detector for UP: su = NOR(clr, sub), sub = NOR(UP, su); UP sets it through sub's
* NMOS, clr clears it through su's 2x NMOS
XPsu1 su1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPsu2 su sub su1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsu1 su clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsu2 su sub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsb1 sb1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPsb2 sub su sb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsb1 sub UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsb2 sub su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- edge detector for DN (mirror)
XPsd1 sd1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPsd2 sd sdb sd1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsd1 sd clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsd2 sd sdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPdb1 db1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdb2 sdb sd db1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdb1 sdb DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNdb2 sdb sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- RUP flop (TSPC, positive edge of fb). Stage 1: u1 = NAND(su, BBUP) while fb is low
XPu1a u1 su u1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPu1b u1 BBUP u1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPu1c u1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNu1a u1 su u1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNu1b u1n BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2: u2 precharged while fb is low, pulled low at fb's rise if u1 is high
XPu2 u2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNu2a u2 u1 u2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNu2b u2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: u3 = NOT u2 while fb is high, held while fb is low; RUP = NOT u3
XPu3 u3 u2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNu3a u3 u2 u3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNu3b u3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPuo RUP u3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNuo RUP u3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- RDN flop (mirror): d1 = NAND(sd, BBDN)
XPd1a d1 sd d1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPd1b d1 BBDN d1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPd1c d1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNd1a d1 sd d1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd1b d1n BBDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPd2 d2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd2a d2 d1 d2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd2b d2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPd3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd3a d3 d2 d3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNd3b d3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPdo RDN d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdo RDN d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- SGN flop: s1 = NOT BBUP while fb is low
XPs1a s1 BBUP s1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPs1c s1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs1a s1 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs2 s2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs2a s2 s1 s2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs2b s2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs3 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs3a s3 s2 s3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs3b s3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPso SGN s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNso SGN s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads
Cwfb fb VSS 5f
Cwfclk FCLK VSS 1.1f
Cwx1 x1 VSS 5.1f
Cwx2 x2 VSS 1.8f
Cwc1 c1 VSS 1.1f
Cwclr clr VSS 3f
Cwsu1 su1 VSS 0.61f
Cwsu su VSS 2.3f
Cwsub sub VSS 1.4f
Cwsb1 sb1 VSS 0.53f
Cwup UP VSS 0.78f
Cwsd1 sd1 VSS 0.61f
Cwsd sd VSS 2.3f
Cwsdb sdb VSS 1.4f
Cwdb1 db1 VSS 0.53f
Cwdn DN VSS 0.78f
Cwu1 u1 VSS 1f
Cwu1p u1p VSS 0.81f
Cwbbup BBUP VSS 1.5f
Cwu1n u1n VSS 0.41f
Cwu2 u2 VSS 0.79f
Cwu2n u2n VSS 0.38f
Cwu3 u3 VSS 1.1f
Cwu3n u3n VSS 0.4f
Cwrup RUP VSS 0.47f
Cwd1 d1 VSS 1f
Cwd1p d1p VSS 0.8f
Cwbbdn BBDN VSS 0.73f
Cwd1n d1n VSS 0.41f
Cwd2 d2 VSS 0.79f
Cwd2n d2n VSS 0.38f
Cwd3 d3 VSS 1.1f
Cwd3n d3n VSS 0.4f
Cwrdn RDN VSS 0.47f
Cws1 s1 VSS 0.74f
Cws1p s1p VSS 0.56f
Cws2 s2 VSS 0.8f
Cws2n s2n VSS 0.38f
Cws3 s3 VSS 1.1f
Cws3n s3n VSS 0.4f
Cwsgn SGN VSS 0.47f
.ends retimer

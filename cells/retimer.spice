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
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt retimer UP DN BBUP BBDN FCLK RUP RDN SGN VDD VSS
* --- strobe: fb = NOT FCLK (the flops' clock); x1 = NOT fb; x2 = NOT x1, slow (L = 1.5);
* clr = NOR(x1, x2) is high from x1 falling to x2 rising: a ~300 ps pulse after the strobe
* (L = 0.5 gave a 100 ps runt that did not clear the edge detectors: docs/failures.md)
XPk fb FCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNk fb FCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XPx1 x1 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNx1 x1 fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPx2 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5
XNx2 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
XPc1 c1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPc2 clr x2 c1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNc1 clr x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNc2 clr x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- edge detector for UP: su = NOR(clr, sub), sub = NOR(UP, su); UP sets it through sub's
* NMOS, clr clears it through su's 2x NMOS
XPsu1 su1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPsu2 su sub su1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNsu1 su clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNsu2 su sub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPsb1 sb1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPsb2 sub su sb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNsb1 sub UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNsb2 sub su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- edge detector for DN (mirror)
XPsd1 sd1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPsd2 sd sdb sd1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNsd1 sd clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNsd2 sd sdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPdb1 db1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPdb2 sdb sd db1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNdb1 sdb DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNdb2 sdb sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- RUP flop (TSPC, positive edge of fb). Stage 1: u1 = NAND(su, BBUP) while fb is low
XPu1a u1 su u1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPu1b u1 BBUP u1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPu1c u1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNu1a u1 su u1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNu1b u1n BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: u2 precharged while fb is low, pulled low at fb's rise if u1 is high
XPu2 u2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNu2a u2 u1 u2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNu2b u2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 3: u3 = NOT u2 while fb is high, held while fb is low; RUP = NOT u3
XPu3 u3 u2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNu3a u3 u2 u3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNu3b u3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPuo RUP u3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNuo RUP u3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- RDN flop (mirror): d1 = NAND(sd, BBDN)
XPd1a d1 sd d1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPd1b d1 BBDN d1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPd1c d1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNd1a d1 sd d1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd1b d1n BBDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPd2 d2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNd2a d2 d1 d2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd2b d2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPd3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNd3a d3 d2 d3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNd3b d3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPdo RDN d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNdo RDN d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- SGN flop: s1 = NOT BBUP while fb is low
XPs1a s1 BBUP s1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPs1c s1p fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNs1a s1 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs2 s2 fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNs2a s2 s1 s2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNs2b s2n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs3 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNs3a s3 s2 s3n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNs3b s3n fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPso SGN s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNso SGN s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* wire loads
Cwfb fb VSS 2f
Cwx1 x1 VSS 0.5f
Cwx2 x2 VSS 0.5f
Cwclr clr VSS 1f
Cwsu su VSS 1f
Cwsd sd VSS 1f
Cwsub sub VSS 0.5f
Cwsdb sdb VSS 0.5f
Cwu1 u1 VSS 0.5f
Cwu2 u2 VSS 0.5f
Cwu3 u3 VSS 0.5f
Cwd1 d1 VSS 0.5f
Cwd2 d2 VSS 0.5f
Cwd3 d3 VSS 0.5f
Cws1 s1 VSS 0.5f
Cws2 s2 VSS 0.5f
Cws3 s3 VSS 0.5f
Cwo1 RUP VSS 1f
Cwo2 RDN VSS 1f
Cwo3 SGN VSS 1f
.ends retimer

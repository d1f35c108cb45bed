* SECAL digitally controlled resistor (DCR): PMOS triode legs from VDD to VR.
* One unit = one fine LSB leg: PMOS 0.42/0.72 um (~38 kohm at low VDS). Legs: base, 15 thermometer
* legs of 16 units (FINE_T), binary legs 8 4 2 1 (FINE_B), one DITH unit, and the proportional bank:
* leg k is worth 2^(k-4) units (1/16 to 128) and conducts while PROP[k] and BBUP are both high.
* DCR_EN low turns off the header, which feeds every leg, and the base.
* Devices are drawn as unfingered copies (m), so every line carries ad = as = 0.29 W and
* pd = ps = 2 (W + 0.29) per copy. Each internal net carries a wire load of 0.55 x its device
* capacitance (junctions in, .op at tt, both BBUP states and both code states averaged); VR carries
* 0.55 x its legs' drain capacitance for the route to the ring, the decap left out.
.subckt dcr DCR_EN FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 BBUP VR VDD VSS

* enable, header, base
XIENN enb DCR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; swings the header and base gates in ~3 ns
XIENP enb DCR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMH vh enb VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.15 ad=232 as=232 pd=1600.58 ps=1600.58  ; header, 4.1 ohm (tt) to 4.8 (ss): drop budget 1 % of f, <= ~7 mV at 0.12 to 0.13 % of f a mV; the ring draws 0.9 to 1.7 mA near 800 MHz (4 to 6 mV). Narrower lowers every band (F5)
XMB VR enb vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126  ; base: VR ~0.85 VDD at F = 0; 126 units, because the four small PROP legs carry 3.9 units of their own

* thermometer legs, 16 units each
XIT0N ft0 FINE_T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; x2: at minimum size, with the wire load on its 16 gates, VR's tau for a code step was 2.00 ns at ss
XIT0P ft0 FINE_T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT0 VR ft0 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT1N ft1 FINE_T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT1P ft1 FINE_T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT1 VR ft1 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT2N ft2 FINE_T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT2P ft2 FINE_T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT2 VR ft2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT3N ft3 FINE_T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT3P ft3 FINE_T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT3 VR ft3 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT4N ft4 FINE_T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT4P ft4 FINE_T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT4 VR ft4 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT5N ft5 FINE_T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT5P ft5 FINE_T5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT5 VR ft5 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT6N ft6 FINE_T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT6P ft6 FINE_T6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT6 VR ft6 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT7N ft7 FINE_T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT7P ft7 FINE_T7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT7 VR ft7 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT8N ft8 FINE_T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT8P ft8 FINE_T8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT8 VR ft8 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT9N ft9 FINE_T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT9P ft9 FINE_T9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT9 VR ft9 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT10N ft10 FINE_T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT10P ft10 FINE_T10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT10 VR ft10 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT11N ft11 FINE_T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT11P ft11 FINE_T11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT11 VR ft11 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT12N ft12 FINE_T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT12P ft12 FINE_T12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT12 VR ft12 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT13N ft13 FINE_T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT13P ft13 FINE_T13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT13 VR ft13 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT14N ft14 FINE_T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIT14P ft14 FINE_T14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT14 VR ft14 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* binary legs 8 4 2 1 units, and the DITH unit
XIB0N fb0 FINE_B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB0P fb0 FINE_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB0 VR fb0 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB1N fb1 FINE_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB1P fb1 FINE_B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB1 VR fb1 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XIB2N fb2 FINE_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2P fb2 FINE_B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB2 VR fb2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XIB3N fb3 FINE_B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB3P fb3 FINE_B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB3 VR fb3 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XIDN dib DITH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDP dib DITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD VR dib vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BBUP buffer: BBUP sees ~11 fF whatever the PROP word, and bbi drives the bank's NANDs (~330 fF
* with its wire) with ~150 ps edges
XBU1N bbx BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XBU1P bbx BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XBU2N bbi bbx VSS VSS sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 ad=4.3848 as=4.3848 pd=30.82 ps=30.82  ; fan-out ~4
XBU2P bbi bbx VDD VDD sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18

* proportional bank: each leg's gate is NAND(PROP[k], bbi), with the NMOS on bbi at VSS so that a
* leg held off has no node that bbi pumps while floating.
* Legs k >= 4 are 2^(k-4) copies (m) of one cell, a minimum NAND2 and one unit device: every leg
* conducts over the same window, and a carry compares two nearly equal sets of cells.
* Legs k < 4 are dividers: a units from vh to pm, b units from pm to VR and a minimum switch from vh
* to pm, a step of b^2 s / ((a + b)(a + b + s)) units for a switch worth s units. A switch at VR in
* series with a long PMOS dumped the long channel's charge into VR on every rise (1.36 of the step
* at k = 0); here the switch's charge goes mostly to vh, pm settles in ~0.1 ns, and each leg gives
* the same share of its step at both toggle rates.
* The switch widths are set on the charge as the loop drives it: each small leg gives 0.92 of the
* unit leg's charge per nominal unit at tt (0.87 to 1.02 over the corners and crossings), so the
* four stay under one unit leg and every carry of the word adds charge.
* leg 0, 1/16: a 5, b 1
XP0NA pb0 PROP0 pn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0NB pn0 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0PA pb0 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0PB pb0 PROP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 pm0 pb0 vh VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; switch, s ~3.3 units
XTP0 pm0 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
XBP0 VR VSS pm0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg 1, 1/8: a 3, b 1
XP1NA pb1 PROP1 pn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1NB pn1 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1PA pb1 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1PB pb1 PROP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 pm1 pb1 vh VDD sky130_fd_pr__pfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52  ; switch, s ~3.4 units
XTP1 pm1 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XBP1 VR VSS pm1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg 2, 1/4: a 4, b 2
XP2NA pb2 PROP2 pn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2NB pn2 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2PA pb2 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2PB pb2 PROP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 pm2 pb2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, s ~3.1 units
XTP2 pm2 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XBP2 VR VSS pm2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* leg 3, 1/2: a 2, b 2
XP3NA pb3 PROP3 pn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3NB pn3 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3PA pb3 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3PB pb3 PROP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 pm3 pb3 vh VDD sky130_fd_pr__pfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46  ; switch, s ~3.2 units
XTP3 pm3 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XBP3 VR VSS pm3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* leg 4, 1 unit
XP4NA pb4 PROP4 pn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4NB pn4 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4PA pb4 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4PB pb4 PROP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 VR pb4 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg 5, 2 units
XP5NA pb5 PROP5 pn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XP5NB pn5 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XP5PA pb5 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XP5PB pb5 PROP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMP5 VR pb5 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* leg 6, 4 units
XP6NA pb6 PROP6 pn6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XP6NB pn6 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XP6PA pb6 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XP6PB pb6 PROP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMP6 VR pb6 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* leg 7, 8 units
XP7NA pb7 PROP7 pn7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XP7NB pn7 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XP7PA pb7 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XP7PB pb7 PROP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMP7 VR pb7 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
* leg 8, 16 units
XP8NA pb8 PROP8 pn8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XP8NB pn8 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XP8PA pb8 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XP8PB pb8 PROP8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMP8 VR pb8 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
* leg 9, 32 units
XP9NA pb9 PROP9 pn9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XP9NB pn9 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XP9PA pb9 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XP9PB pb9 PROP9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XMP9 VR pb9 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
* leg 10, 64 units
XP10NA pb10 PROP10 pn10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XP10NB pn10 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XP10PA pb10 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XP10PB pb10 PROP10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XMP10 VR pb10 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
* leg 11, 128 units
XP11NA pb11 PROP11 pn11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XP11NB pn11 bbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XP11PA pb11 bbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XP11PB pb11 PROP11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XMP11 VR pb11 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128

* decoupling on VR: NMOS gate capacitor, ~7.8 pF at tt (10 x 10 um, m = 10): tau <= 2 ns at ss
XCD VSS VR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10

* wire loads
Cwenb enb VSS 700f
Cwvh vh VSS 800f
CwVR VR VSS 280f
Cwbbx bbx VSS 28f
Cwbbi bbi VSS 116f
Cwft0 ft0 VSS 15f
Cwft1 ft1 VSS 15f
Cwft2 ft2 VSS 15f
Cwft3 ft3 VSS 15f
Cwft4 ft4 VSS 15f
Cwft5 ft5 VSS 15f
Cwft6 ft6 VSS 15f
Cwft7 ft7 VSS 15f
Cwft8 ft8 VSS 15f
Cwft9 ft9 VSS 15f
Cwft10 ft10 VSS 15f
Cwft11 ft11 VSS 15f
Cwft12 ft12 VSS 15f
Cwft13 ft13 VSS 15f
Cwft14 ft14 VSS 15f
Cwfb0 fb0 VSS 1.5f
Cwfb1 fb1 VSS 2.3f
Cwfb2 fb2 VSS 4f
Cwfb3 fb3 VSS 7.4f
Cwdib dib VSS 1.4f
Cwpb0 pb0 VSS 0.79f
Cwpb1 pb1 VSS 0.79f
Cwpb2 pb2 VSS 0.79f
Cwpb3 pb3 VSS 0.79f
Cwpb4 pb4 VSS 1.26f
Cwpb5 pb5 VSS 2.52f
Cwpb6 pb6 VSS 5.04f
Cwpb7 pb7 VSS 10.08f
Cwpb8 pb8 VSS 20.16f
Cwpb9 pb9 VSS 40.32f
Cwpb10 pb10 VSS 80.64f
Cwpb11 pb11 VSS 161.28f
Cwpn0 pn0 VSS 0.4f
Cwpn1 pn1 VSS 0.4f
Cwpn2 pn2 VSS 0.4f
Cwpn3 pn3 VSS 0.4f
Cwpn4 pn4 VSS 0.4f
Cwpn5 pn5 VSS 0.8f
Cwpn6 pn6 VSS 1.6f
Cwpn7 pn7 VSS 3.2f
Cwpn8 pn8 VSS 6.4f
Cwpn9 pn9 VSS 12.8f
Cwpn10 pn10 VSS 25.6f
Cwpn11 pn11 VSS 51.2f
Cwpm0 pm0 VSS 4.9f
Cwpm1 pm1 VSS 3.2f
Cwpm2 pm2 VSS 4.6f
Cwpm3 pm3 VSS 3f
.ends dcr

* SECAL digitally controlled resistor (DCR): PMOS triode legs from VDD to VR.
* One unit = one fine LSB leg: PMOS W 0.42 um, L 0.72 um (~38 kohm at low VDS).
* Legs: base (always on while DCR_EN), 15 thermometer legs of 16 units (FINE_T),
* binary legs 8 4 2 1 (FINE_B), one DITH unit, and the proportional bank: leg k of
* 2^(k-4) units, driven at its own gate by NAND(PROP[k], BBUP) (architecture, DCR row;
* design review F1: no switched shared node, no BBUP header).
* DCR_EN low turns off the header (every leg's source, the PROP legs' too) and the base.
* The code legs' gates come from minimum inverters (VDD domain).
.subckt dcr DCR_EN FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 BBUP VR VDD VSS
XIENN enb DCR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; DCR_EN inverter: swings the header and base gates in ~1 ns
XIENP enb DCR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMH vh enb VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.15 ad=232 as=232 pd=1600.58 ps=1600.58  ; header, 4.1 ohm (tt) to 4.8 (ss): drop budget 1 % of f, <= ~7 mV at 0.12 to 0.13 % of f a mV; the ring draws 0.9 to 1.7 mA near 800 MHz (4 to 6 mV). Narrower lowers every band (F5); it cuts no time step (probe in docs/osc.md)
XMB VR enb vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=130  ; base: 130 units set VR ~0.85 VDD at F = 0 (fewer: more span, larger LSB at F = 0)
* thermometer legs, 16 units each
XIT0N ft0 FINE_T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P ft0 FINE_T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT0 VR ft0 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT1N ft1 FINE_T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P ft1 FINE_T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT1 VR ft1 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT2N ft2 FINE_T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P ft2 FINE_T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2 VR ft2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT3N ft3 FINE_T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3P ft3 FINE_T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT3 VR ft3 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT4N ft4 FINE_T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4P ft4 FINE_T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT4 VR ft4 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT5N ft5 FINE_T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT5P ft5 FINE_T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT5 VR ft5 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT6N ft6 FINE_T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT6P ft6 FINE_T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT6 VR ft6 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT7N ft7 FINE_T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT7P ft7 FINE_T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT7 VR ft7 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT8N ft8 FINE_T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT8P ft8 FINE_T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT8 VR ft8 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT9N ft9 FINE_T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT9P ft9 FINE_T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT9 VR ft9 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT10N ft10 FINE_T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT10P ft10 FINE_T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT10 VR ft10 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT11N ft11 FINE_T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT11P ft11 FINE_T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT11 VR ft11 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT12N ft12 FINE_T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT12P ft12 FINE_T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT12 VR ft12 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT13N ft13 FINE_T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT13P ft13 FINE_T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT13 VR ft13 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XIT14N ft14 FINE_T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT14P ft14 FINE_T14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT14 VR ft14 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
* binary legs 8 4 2 1 units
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
* dither leg, one unit
XIDN dib DITH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDP dib DITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD VR dib vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* proportional bank: leg k (2^(k-4) units) conducts while PROP[k] and BBUP are high.
* Its gate is NAND(PROP[k], BBUP): BBUP drives the NMOS at VSS and one PMOS, so a leg that
* PROP[k] holds off has no node that BBUP pumps while floating. Minimum gates: BBUP sees
* ten of them, and a leg's gate (at most ~0.1 pF) swings in ~0.5 ns, 1/20 of a half period.
* k >= 4: unit legs (m = 2^(k-4)); their channel charge, ~2 fC a unit, returns on the
* opposite edge and is ~4 % of a unit's 10 ns step.
* k < 4: a minimum switch at VR in series with a long always-on PMOS to vh. A long
* switched leg (L x 16 for 1/16 unit) would move 256 x the channel charge per unit of
* step, ~10x the step itself at k = 0, against the step (design review F1). The series
* node sits at vh while off, so the charge it holds goes into VR when the leg turns on:
* with the step, never against it.
XP0NA pb0 PROP0 pn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0NB pn0 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0PA pb0 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0PB pb0 PROP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 VR pb0 ps0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, minimum gate charge
XRP0 ps0 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on: 1/16 unit with the switch (L set on the static step at tt)
XP1NA pb1 PROP1 pn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1NB pn1 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1PA pb1 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1PB pb1 PROP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 VR pb1 ps1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, minimum gate charge
XRP1 ps1 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on: 1/8 unit with the switch (L set on the static step at tt)
XP2NA pb2 PROP2 pn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2NB pn2 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2PA pb2 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2PB pb2 PROP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 VR pb2 ps2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, minimum gate charge
XRP2 ps2 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.97 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on: 1/4 unit with the switch (L set on the static step at tt)
XP3NA pb3 PROP3 pn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3NB pn3 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3PA pb3 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3PB pb3 PROP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 VR pb3 ps3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, minimum gate charge
XRP3 ps3 VSS vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on: 1/2 unit with the switch (L set on the static step at tt)
XP4NA pb4 PROP4 pn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4NB pn4 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4PA pb4 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4PB pb4 PROP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 VR pb4 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 1 unit
XP5NA pb5 PROP5 pn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5NB pn5 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5PA pb5 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5PB pb5 PROP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 VR pb5 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  ; 2 units
XP6NA pb6 PROP6 pn6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6NB pn6 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6PA pb6 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6PB pb6 PROP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 VR pb6 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  ; 4 units
XP7NA pb7 PROP7 pn7 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; NAND x2: ~0.2 ns edges on 8 units
XP7NB pn7 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP7PA pb7 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP7PB pb7 PROP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 VR pb7 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  ; 8 units
XP8NA pb8 PROP8 pn8 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; NAND x4: ~0.2 ns edges on 16 units
XP8NB pn8 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP8PA pb8 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP8PB pb8 PROP8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP8 VR pb8 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  ; 16 units
XP9NA pb9 PROP9 pn9 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; NAND x8: ~0.2 ns edges on 32 units
XP9NB pn9 BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XP9PA pb9 BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XP9PB pb9 PROP9 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMP9 VR pb9 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32  ; 32 units
* decoupling on VR: NMOS gate capacitor, ~8.5 pF (10 x 10 um at ~8.5 fF/um2): tau = C / (G_dcr + g_ring) <= 2 ns at ss
XCD VSS VR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=10
.ends dcr

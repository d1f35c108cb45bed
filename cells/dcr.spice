* SECAL digitally controlled resistor (DCR): PMOS triode legs from VDD to VR.
* One unit = one fine LSB leg: PMOS W 0.42 um, L 0.72 um (~38 kohm at low VDS).
* Legs: base (always on while DCR_EN), 15 thermometer legs of 16 units
* (FINE_T), binary legs 8 4 2 1 (FINE_B), one DITH unit, and the
* proportional bank PROP[k] = 2^(k-4) units, conducting only while BBUP.
* DCR_EN low turns off the header (every leg's source) and the base leg.
* Each input drives the gate of its leg through a minimum inverter (VDD domain).
.subckt dcr DCR_EN FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 BBUP VR VDD VSS
XIENN enb DCR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; DCR_EN inverter: swings the header and base gates (~1.4 pF) in ~1 ns
XIENP enb DCR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMH vh enb VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.15 ad=232 as=232 pd=1.6e+03 ps=1.6e+03  ; header: ~4 ohm, ~4 % of the DCR at mid-code; wide so it barely bends the curve
XMB VR enb vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=130  ; base: 130 units set VR ~0.85 VDD at F = 0 (fewer: more span, larger LSB at F = 0)
* thermometer legs, 16 units each
XIT0N ft0 FINE_T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT0P ft0 FINE_T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT0 VR ft0 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT1N ft1 FINE_T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1P ft1 FINE_T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT1 VR ft1 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT2N ft2 FINE_T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT2P ft2 FINE_T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT2 VR ft2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT3N ft3 FINE_T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3P ft3 FINE_T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT3 VR ft3 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT4N ft4 FINE_T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT4P ft4 FINE_T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT4 VR ft4 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT5N ft5 FINE_T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT5P ft5 FINE_T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT5 VR ft5 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT6N ft6 FINE_T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT6P ft6 FINE_T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT6 VR ft6 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT7N ft7 FINE_T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT7P ft7 FINE_T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT7 VR ft7 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT8N ft8 FINE_T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT8P ft8 FINE_T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT8 VR ft8 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT9N ft9 FINE_T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT9P ft9 FINE_T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT9 VR ft9 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT10N ft10 FINE_T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT10P ft10 FINE_T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT10 VR ft10 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT11N ft11 FINE_T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT11P ft11 FINE_T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT11 VR ft11 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT12N ft12 FINE_T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT12P ft12 FINE_T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT12 VR ft12 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT13N ft13 FINE_T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT13P ft13 FINE_T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT13 VR ft13 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XIT14N ft14 FINE_T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT14P ft14 FINE_T14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT14 VR ft14 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
* binary legs 8 4 2 1 units
XIB0N fb0 FINE_B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB0P fb0 FINE_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFB0 VR fb0 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB1N fb1 FINE_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB1P fb1 FINE_B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFB1 VR fb1 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XIB2N fb2 FINE_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB2P fb2 FINE_B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFB2 VR fb2 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XIB3N fb3 FINE_B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB3P fb3 FINE_B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFB3 VR fb3 vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
* dither leg, one unit
XIDN dib DITH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIDP dib DITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD VR dib vh VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42
* proportional bank: a shared header gated by BBUP (fast path: one inverter, one gate),
* then legs of 2^(k-4) units gated by PROP[k] (static between PSC edges)
XIBBN bbupb BBUP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; BBUP inverter: drives the prop header gate (~0.25 pF) in ~50 ps
XIBBP bbupb BBUP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPH vp bbupb vh VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=301 ps=301  ; prop header: ~22 ohm, ~4 % of the full 64-unit bank
XIP0N pb0 PROP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0P pb0 PROP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP0 VR pb0 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=11.52 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/16 unit: L x 16
XIP1N pb1 PROP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1P pb1 PROP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 VR pb1 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.76 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/8 unit: L x 8
XIP2N pb2 PROP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2P pb2 PROP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 VR pb2 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.88 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/4 unit: L x 4
XIP3N pb3 PROP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3P pb3 PROP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 VR pb3 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.44 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/2 unit: L x 2
XIP4N pb4 PROP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP4P pb4 PROP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP4 VR pb4 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1 units
XIP5N pb5 PROP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP5P pb5 PROP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP5 VR pb5 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2  ; 2 units
XIP6N pb6 PROP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP6P pb6 PROP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP6 VR pb6 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4  ; 4 units
XIP7N pb7 PROP7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP7P pb7 PROP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP7 VR pb7 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8  ; 8 units
XIP8N pb8 PROP8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP8P pb8 PROP8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP8 VR pb8 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16  ; 16 units
XIP9N pb9 PROP9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP9P pb9 PROP9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP9 VR pb9 vp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32  ; 32 units
* decoupling on VR: NMOS gate capacitor, ~8.5 pF (10 x 10 um at ~8.5 fF/um2): tau = C / (G_dcr + g_ring) <= 2 ns at ss
XCD VSS VR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=10
.ends dcr

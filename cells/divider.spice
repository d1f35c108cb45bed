* divider: SECAL programmable feedback divider, N = 10 to 16, TSPC first stage.
*
* FCLK has period N CK cycles and is high for M = floor(N/2) of them. The period is two halves:
* high half M CK, low half M + N0 CK. Each half is K cycles of a TSPC dual-modulus /2-/3 stage
* (output P = q1), K = 2 for N = 10, 11 and K = 3 for N = 12..16 (N2 + N4). A cycle is /3 when
*   cycle a (first):  N0 in the low half, N4 in both halves
*   cycle b (second): N1 in both halves, N4 in both halves
* so high = 2K + N1 + 2*N4 = M and low = M + N0 for every N in 10..16 (N = 16: 8 = 3 + 3 + 2).
* The cycles of a half are counted by a two-flop Johnson-type counter (j1, j2) clocked on P's fall,
*   j1+ = NOT(j1 + (N2 + N4)*j2),  j2+ = j1       (/2: 10 01;  /3: 10 01 00)
* so from P's fall on it names the next cycle: MC = N0*b + N4*j1 + j2*(N1 + N4) has two CK to
* settle. h (1 in a low half) is a negative-edge TSPC /2 clocked by y1, the precharged node of j1,
* which falls only when j1 is about to become 1. Two flops beside j1, clocked on P's fall too, give
* a = j1*NOT h and b = j1*h, the first cycle of a high and of a low half. A CK-clocked TSPC flop
* loads NOT h into fq while q1 is high in a half's first cycle and holds otherwise, so both FCLK
* edges come from CK, one CK after the P edge that starts a half.
* fq floats for half of every CK cycle and for as long as CK stops, so a keeper holds it and two
* inverters take FCLK out of the cell, sized for the logic's clock root and its routed wire.
*
* SYNC low holds the state just after P fell in a high half's first cycle: q1 low, j1 j2 = 01,
* h = 0, fb loading MC = N4 (that cycle's /3 decision), fq cleared. CK must run for 2 cycles while
* SYNC is low, as the wake order gives. The first half after SYNC rises is a high half with FCLK
* low. CK edge 1 is the first CK rising edge that comes at least t_su after SYNC crosses VDD/2
* (t_su in docs/div.md). FCLK rises after edge N, falls after edge N + M, rises after 2N, and so
* on. N is read continuously, so it must be static while SYNC is high.
*
* Paths in one CK: CK -> q1 -> pb -> fb stage 1 (the /2-/3 core), and CK -> q1 -> sr or a -> dn
* -> retimer stage 1. After a /2 cycle, a and b settle two gates after P's fall (q1 -> pc -> the
* flops), well inside the CK before q1 rises again.
* Junctions: every device is one finger with a contacted source and drain of its own,
* ad = as = 0.29 um x W and pd = ps = 2 (W + 0.29 um), stacks included.
* Wire loads: each internal net carries 0.55 x its device capacitance (extraction factor 0.65),
* the gate, overlap and junction capacitances of the devices on it averaged over a running
* transient at tt, CK 0.8 GHz, N = 16 (python3 benches/measure/div.py --wire-loads).
.subckt divider CK N4 N3 N2 N1 N0 SYNC FCLK VDD VSS

* sync inverter: it also holds the flops a and b
XPs syncb SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNs syncb SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fa: TSPC flop on CK, q1+ = NOR(q1, z, syncb); q1 is P, high for one CK per cycle
* stage 1: the four-PMOS stack (z, q1, syncb, CK) has half a CK to precharge, so it is wide; the
* clocked PMOS sits next to xa so that the stack cannot share its charge onto xa while CK is high;
* syncb sits below z and q1, which are low in reset, so the upper stack is charged when SYNC rises
XPa1 a1 z VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPa2 a2 q1 a1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPa3 a3 syncb a2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPa4 xa CK a3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNa1 xa q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNa2 xa z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNa3 xa syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2
XPa5 ya CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa4 ya xa a4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa5 a4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 3: q1 drives its own stage 1, pb, sr and dn (about seven gates)
XPa6 q1 ya VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNa6 q1 ya a5 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XNa7 a5 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* fb: TSPC flop on CK, z+ = q1 AND MC = NOT(pb*SYNC + mcb), the /3 extension bit
* while SYNC is low z+ = MC, so the held state is that of the gated first cycle (a /3 for N = 16)
XPb1 b1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb6 b1 SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb2 b2 mcb b1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb3 xb CK b2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb1 xb pb b5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNb7 b5 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNb2 xb mcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb4 yb CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb3 yb xb b3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb4 b3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb5 z yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb5 z yb b4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNb6 b4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* pb: static copy of q1, fb's input and the counter's clock (about six gates)
XPi1 pb q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNi1 pb q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* j1: TSPC flop on pb (P falling), j1+ = NOT(j1 + (N2+N4)*j2), /2 for N = 10, 11 and /3 for
* N = 12..16; on P's fall the counter already names the next cycle, so MC has two CK to settle
XPj2 c2 j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPj4 c1 j2 c2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPj5 c3 N2 c2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPj6 c1 N4 c3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPj1 x1 pb c1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNj2 x1 j1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNj3 x1 j2 c5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNj4 c5 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNj5 c5 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2: y1 falls one gate after pb rises only when j1 is about to become 1, and clocks h
XPj7 y1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNj6 y1 x1 c6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNj7 c6 pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 3
XPj8 j1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNj8 j1 y1 c7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNj9 c7 pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* hold: x1 low and y1 high, so j1 = 0 with pb held high
XNj10 x1 syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPj9 y1 SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* j2: TSPC flop on pb, j2+ = NOT j1b = j1 (j1b changes three gates after pb rises, past the hold
* time)
XPl1 l1 j1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPl2 x2 pb l1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNl1 x2 j1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPl3 y2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl2 y2 x2 l2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl3 l2 pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPl4 j2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNl4 j2 y2 l3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl5 l3 pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: y2 low, so j2 = 1
XNl6 y2 syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* h: negative-edge TSPC /2 clocked by y1, 1 for a low half; it toggles on the P fall before the
* half's first cycle
XPg1 xg h VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNg1 xg y1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNg2 g1 h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNg3 yg y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPg2 g2 xg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPg3 yg y1 g2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNg4 h yg VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPg4 g3 yg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPg5 h y1 g3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold: h = 0 (high half)
XNg5 h syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mcb = NOT(N0*b + N4*j1 + j2*(N1*SYNC + N4)), static AOI at P rate; b = j1*h comes from its flop
* with j1, so the low half's first /3 does not wait for h and a three-high stack
* the held state (j1 j2 = 01, b = 0) gives MC = N4, which fb loads: the /3 decision of the gated
* cycle a
XPm1 m6 b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm2 m6 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm3 m5 j1 m6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm4 m5 N4 m6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm5 mcb j2 m5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm6 m7 N1 m5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm8 m7 SYNC m5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPm7 mcb N4 m7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm1 mcb b m2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNm2 m2 N0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNm3 mcb j1 m3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNm4 m3 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* SYNC, the late input after a hold, sits next to m4, whose stack below it is already discharged
XNm5 mcb j2 m4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm6 m4 SYNC m8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm8 m8 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm7 m4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* next output level: dn = NOT(q1*a + fq*sr), sr = NAND(q1, b), with a = j1*hb (a high half's
* first cycle) and b = j1*h (a low half's); while P is high in a half's first cycle fq loads NOT h,
* else it holds, so the retimer's path from CK is q1 and two gates of two in series
XPv1 hb h VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNv1 hb h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPv2 j1b j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNv2 j1b j1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a and b are flops on P's fall beside j1, so they change with j1 and not after j1, h and a NOR:
* j1+ = jn = NOT(j1 + (N2+N4)*j2), and h toggles when jn = 1, so a+ = jn*h and b+ = jn*hb;
* ka, kb = NAND(jn, h), NAND(jn, hb) have a whole P cycle to settle; jn is a static copy of x1,
* j1's first stage, which is valid only while P is high
XNn1 jn j1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNn2 jn j2 k1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNn3 k1 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNn4 k1 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPn1 k2 j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPn2 jn j2 k2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPn3 k3 N2 k2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPn4 jn N4 k3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPk1 ka jn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPk2 ka h VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNk1 ka jn k4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNk2 k4 h VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPk3 kb jn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPk4 kb hb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNk3 kb jn k5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNk4 k5 hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pc: a second copy of q1 inverted for the flops a and b, so that pb's load, on the /2-/3 core's
* one-CK path, stays as it was
XPi2 pc q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XNi2 pc q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop a: TSPC on pc (P falling), a+ = NOT ka; stage 3 drives dn's two gates
XPe1 ea1 ka VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPe2 xea pc ea1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe1 xea ka VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPe3 yea pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNe2 yea xea ea2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe3 ea2 pc VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPe4 a yea VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNe4 a yea ea3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNe5 ea3 pc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop b: the same from kb; stage 3 drives sr's two gates
XPf1 eb1 kb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPf2 xeb pc eb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNf1 xeb kb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPf3 yeb pc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf2 yeb xeb eb2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNf3 eb2 pc VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPf4 b yeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNf4 b yeb eb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf5 eb3 pc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: x low and y high, so a = b = 0 with pc held high (j1 = 0 in the held state)
XNe6 xea syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPe5 yea SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf6 xeb syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPf5 yeb SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sr and dn: the pull-ups of a, sr and the pull-down of a are wide, for FCLK's fall and rise at ss
* -40 C
XPs1 sr q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs2 sr b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs1 sr q1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNs2 s1 b VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPd1 d4 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPd2 d4 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPd4 dn fq d4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPd5 dn sr d4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNd1 dn q1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNd2 d1 a VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XNd4 dn fq d3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNd5 d3 sr VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* retimer: TSPC flop on CK, fq+ = NOR(dn, syncb); SYNC low clears it within a CK; syncb and dn
* PMOS wide so xr rises within CK's low half after dn falls, CK's own PMOS as before
XPt1 t1 syncb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPt2 t2 dn t1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPt3 xr CK t2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNt1 xr dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNt2 xr syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 stronger than stage 3's NMOS: keeps fq's dip small while it stays high over CK edges
XPt4 yr CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNt3 yr xr t3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNt4 t3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* stage 3: fq drives the output stage, its keeper and dn
XPt5 fq yr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNt5 fq yr t4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNt6 t4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper on fq: long devices, a tenth of stage 3's drive or less, so stage 3 writes it in a few ps
XPh fq fqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNh fq fqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage: fanout 2 into a driver for the clock root and its wire (about 35 fF), CK to FCLK
* within 0.65 CK at ss, 1.86 GHz
XPo1 fqb fq VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNo1 fqb fq VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XPo2 FCLK fqb VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNo2 FCLK fqb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* wire loads
Cwa a VSS 2.5f
Cwa1 a1 VSS 1.4f
Cwa2 a2 VSS 1.4f
Cwa3 a3 VSS 1.4f
Cwa4 a4 VSS 1.1f
Cwa5 a5 VSS 1.4f
Cwb b VSS 2.4f
Cwb1 b1 VSS 1.4f
Cwb2 b2 VSS 0.9f
Cwb3 b3 VSS 1.1f
Cwb4 b4 VSS 0.9f
Cwb5 b5 VSS 0.8f
Cwc1 c1 VSS 1.1f
Cwc2 c2 VSS 1.5f
Cwc3 c3 VSS 0.9f
Cwc5 c5 VSS 0.8f
Cwc6 c6 VSS 1.1f
Cwc7 c7 VSS 0.8f
Cwd1 d1 VSS 1f
Cwd3 d3 VSS 0.9f
Cwd4 d4 VSS 2.8f
Cwdn dn VSS 2.8f
Cwea1 ea1 VSS 0.6f
Cwea2 ea2 VSS 1.1f
Cwea3 ea3 VSS 0.6f
Cweb1 eb1 VSS 0.6f
Cweb2 eb2 VSS 1.1f
Cweb3 eb3 VSS 0.6f
Cwfq fq VSS 4.9f
Cwfqb fqb VSS 7.3f
Cwg1 g1 VSS 0.5f
Cwg2 g2 VSS 0.9f
Cwg3 g3 VSS 1f
Cwh h VSS 2.6f
Cwhb hb VSS 1.2f
Cwj1 j1 VSS 4f
Cwj1b j1b VSS 1.3f
Cwj2 j2 VSS 3.1f
Cwjn jn VSS 2.1f
Cwk1 k1 VSS 0.8f
Cwk2 k2 VSS 1.4f
Cwk3 k3 VSS 0.9f
Cwk4 k4 VSS 0.5f
Cwk5 k5 VSS 0.6f
Cwka ka VSS 1.4f
Cwkb kb VSS 1.4f
Cwl1 l1 VSS 0.5f
Cwl2 l2 VSS 0.6f
Cwl3 l3 VSS 0.6f
Cwm2 m2 VSS 0.8f
Cwm3 m3 VSS 0.9f
Cwm4 m4 VSS 2f
Cwm5 m5 VSS 2.1f
Cwm6 m6 VSS 2.1f
Cwm7 m7 VSS 1.2f
Cwm8 m8 VSS 1.2f
Cwmcb mcb VSS 2.7f
Cwpb pb VSS 5f
Cwpc pc VSS 3.4f
Cwq1 q1 VSS 6.1f
Cws1 s1 VSS 0.9f
Cwsr sr VSS 2.1f
Cwsyncb syncb VSS 4.6f
Cwt1 t1 VSS 1.9f
Cwt2 t2 VSS 1.1f
Cwt3 t3 VSS 1.6f
Cwt4 t4 VSS 1.1f
Cwx1 x1 VSS 1.4f
Cwx2 x2 VSS 0.7f
Cwxa xa VSS 1.6f
Cwxb xb VSS 1.4f
Cwxea xea VSS 1.2f
Cwxeb xeb VSS 1.2f
Cwxg xg VSS 1f
Cwxr xr VSS 1.6f
Cwy1 y1 VSS 2.9f
Cwy2 y2 VSS 1.1f
Cwya ya VSS 2.3f
Cwyb yb VSS 1.6f
Cwyea yea VSS 1.6f
Cwyeb yeb VSS 1.4f
Cwyg yg VSS 1.5f
Cwyr yr VSS 2.4f
Cwz z VSS 1.8f
.ends divider

* divider: SECAL programmable feedback divider, N = 10 to 16, TSPC first stage.
*
* FCLK has period N CK cycles and is high for M = floor(N/2) of them. The period is two halves:
* high half M CK, low half M + N0 CK. Each half is K cycles of a TSPC dual-modulus /2-/3 stage
* (output P = q1), K = 2 for N = 10, 11 and K = 3 for N = 12..16 (N2 + N4). A cycle is /3 when
*   cycle a (first):  N0 in the low half, N4 in both halves
*   cycle b (second): N1 in both halves, N4 in both halves
* so high = 2K + N1 + 2*N4 = M and low = M + N0 for every N in 10..16 (N = 16: 8 = 3 + 3 + 2).
* The cycles of a half are counted on P by a two-flop Johnson-type counter (j1, j2):
*   j1+ = NOT(j1 + (N2 + N4)*j2),  j2+ = j1       (/2: 10 01;  /3: 10 01 00)
* j1 is high in cycle a only, j2 in cycle b only, so MC = j1*(N0*G + N4) + j2*(N1 + N4).
* G (1 in the low half) is a negative-edge TSPC /2 clocked by y1, the precharged stage-2 node of
* j1, which falls one gate after P at the start of each half. A CK-clocked TSPC flop retimes G
* into FCLK, so both FCLK edges come from CK, one CK after the P edge that starts a half.
*
* SYNC low holds: fa is cleared synchronously and fb loads MC (CK must run for 2 cycles while SYNC
* is low, as the wake order gives); P stops low and the P-side state is forced to "cycle a of a
* high half, one CK after P rose" (j1 j2 = 10, G = 0); the armed node ab is precharged high, which
* gates FCLK low. The first half after SYNC rises is thus a high half with FCLK held low; G rising
* in the following low half discharges ab, which G or FCLK then keep low.
* Start, precisely: CK edge 1 is the first CK rising edge that comes at least t_su after SYNC
* crosses VDD/2 (t_su in docs/div.md). The gated half began at "edge -1", the first low half
* starts on edge M-1, the next high half on edge N-1, and FCLK rises on edge N (tcq after it),
* then falls on edge N+M, rises on 2N, and so on. N is read continuously; it must be static while
* running (the logic writes it only while SYNC is low).
*
* Devices: 95 MOSFETs. CK-rate: fa, fb, the retimer (TSPC) and the P inverters; the rest runs at
* CK/2 or slower. Critical paths (one CK each): CK -> q1 -> pb -> p -> y1 -> G/j1 -> mcb -> fb
* stage 1 (the /3 decision), and CK -> ... -> G -> retimer stage 1.
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt divider CK N4 N3 N2 N1 N0 SYNC FCLK VDD VSS
*
* --- SYNC inverter (static control) ---
XPs syncb SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNs syncb SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
*
* --- fa: TSPC flop on CK, q1+ = NOR(q1, z, syncb). q1 is P: high for one CK per cycle ---
* stage 1: clocked NOR3; the stack of four PMOS (z, q1, syncb, clk) has a half CK to precharge,
* so it is wide; the clocked PMOS sits next to xa, so that the precharged stack cannot share
* its charge onto xa while CK is high (it did: docs/failures.md); syncb sits below z and q1,
* which are low in reset, so that the upper stack is charged when SYNC rises (SYNC setup time)
XPa1 a1 z VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPa2 a2 q1 a1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPa3 a3 syncb a2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPa4 xa CK a3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNa1 xa q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa2 xa z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNa3 xa syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: precharged node, evaluates on CK high
XPa5 ya CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNa4 ya xa a4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNa5 a4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* stage 3: output latch; drives pb and its own and fb's stage 1 (~4 gates)
XPa6 q1 ya VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNa6 q1 ya a5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNa7 a5 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
*
* --- fb: TSPC flop on CK, z+ = q1 AND MC = NOT(pb*SYNC + mcb): the /3 extension bit ---
* while SYNC is low, z+ = MC: the held state is that of the gated first cycle (a /3 for N = 16)
XPb1 b1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPb6 b1 SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPb2 b2 mcb b1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPb3 xb CK b2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNb1 xb pb b5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNb7 b5 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNb2 xb mcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb4 yb CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb3 yb xb b3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNb4 b3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPb5 z yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb5 z yb b4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNb6 b4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
*
* --- P buffers: pb = NOT q1 (static copy of the dynamic q1), p = NOT pb clocks j1 and j2 ---
XPi1 pb q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNi1 pb q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPi2 p pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNi2 p pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
*
* --- j1: TSPC flop on P, j1+ = NOT(j1 + (N2+N4)*j2): /2 for N = 10, 11, /3 for N = 12..16 ---
* stage 1 PU: j1, (j2 | N2-N4), then the clocked PMOS next to x1
XPj2 c2 j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPj4 c1 j2 c2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPj5 c3 N2 c2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPj6 c1 N4 c3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPj1 x1 p c1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* stage 1 PD: j1 | j2-(N2|N4)
XNj2 x1 j1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNj3 x1 j2 c5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNj4 c5 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNj5 c5 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: y1 falls one gate after P when j1 is about to become 1 (start of cycle a, once per
* half): it clocks G directly, which keeps G's edge one CK-independent gate behind P
XPj7 y1 p VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNj6 y1 x1 c6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNj7 c6 p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* stage 3
XPj8 j1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNj8 j1 y1 c7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNj9 c7 p VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* reset: j1 floats while P is held low, so a plain pull-up holds it at 1
XPj9 j1 SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
*
* --- j2: C2MOS flop on P/pb, j2+ = j1 (j1 only changes after P has risen: no race) ---
XPk1 k1 j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XPk2 mj2 p k1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNk1 mj2 pb k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNk2 k2 j1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPk3 k3 mj2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XPk4 j2 pb k3 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNk3 j2 p k4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNk4 k4 mj2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset: the slave is off while P is low; hold j2 at 0
XNk5 j2 syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*
* --- G: negative-edge TSPC /2 clocked by y1 (toggles when y1 falls, start of each half) ---
* stage 1 (n-latch, open while y1 is high): xg = NOT G
XPg1 xg g VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNg1 xg y1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNg2 g1 g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: yg discharged while y1 is high, charged on y1 low if xg is low
XNg3 yg y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPg2 g2 xg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPg3 yg y1 g2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* stage 3: G = NOT yg while y1 is low; G rises through the PMOS pair as soon as y1 falls
XNg4 g yg VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPg4 g3 yg VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XPg5 g y1 g3 VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
* reset: y1 is precharged high while P is held low, so G floats; hold it at 0
XNg5 g syncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*
* --- mcb = NOT(j1*(N0*G + N4) + j2*(N1 + N4)): static AOI at P rate ---
* cycle a (j1): N0 in the low half, N4 (N = 16) in both; cycle b (j2): N1 and N4 in both
XPm1 m5 j1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm2 m6 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm3 m6 g VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm4 m5 N4 m6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm5 mcb j2 m5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm6 m7 N1 m5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPm7 mcb N4 m7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNm1 mcb j1 m2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNm2 m2 N0 m3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNm3 m3 g VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNm4 m2 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNm5 mcb j2 m4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNm6 m4 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNm7 m4 N4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
*
* --- armed node ab: precharged by SYNC low, discharged by G (first low half), then held low
* by G or by FCLK (weak, long: SYNC low must overpower it to clear a running divider) ---
XPr1 ab SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNr1 ab g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNr2 ab FCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
*
* --- retimer: TSPC flop on CK, FCLK+ = NOR(G, ab) ---
XPt1 t1 ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPt2 t2 g t1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPt3 xr CK t2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNt1 xr g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNt2 xr ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2 strong, stage 3 NMOS weaker: keeps the dip small while FCLK stays high over CK edges
XPt4 yr CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNt3 yr xr t3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNt4 t3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
* stage 3 drives FCLK: the PFD's FB input, the retimer's strobe, the logic clock (~10 fF)
XPt5 FCLK yr VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNt5 FCLK yr t4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNt6 t4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
*
* --- wire loads (extraction factor 0.65) ---
Cwxa xa VSS 1.5f
Cwya ya VSS 1f
Cwq1 q1 VSS 2f
Cwxb xb VSS 1f
Cwyb yb VSS 1f
Cwz z VSS 1.5f
Cwpb pb VSS 1.5f
Cwp p VSS 2f
Cwx1 x1 VSS 1.5f
Cwy1 y1 VSS 0.8f
Cwj1 j1 VSS 1.5f
Cwmj2 mj2 VSS 0.5f
Cwj2 j2 VSS 1.5f
Cwxg xg VSS 0.6f
Cwyg yg VSS 0.6f
Cwg g VSS 1.5f
Cwmcb mcb VSS 1f
Cwab ab VSS 1f
Cwxr xr VSS 1f
Cwyr yr VSS 1f
Cwf FCLK VSS 2f
Cwsb syncb VSS 1f
.ends divider

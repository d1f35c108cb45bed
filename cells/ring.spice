* SECAL ring oscillator core and output buffer.
* Four pseudo-differential stages (true p<k>, complement n<k>) with a
* cross-coupled latch pair on each stage; supplied from VR (the DCR output).
* Stage 0 takes stage 3 crossed (p0 = not n3, n0 = not p3): three inversions
* differentially, so the ring oscillates with period 8 stage delays.
* Bands: 14 band units; BAND_T<i> high removes unit i from both outputs of
* stage (i mod 4). Vernier (design review F19): a 15th band unit split into
* 16 equal sub-units, BAND_V<j> high removing sub-unit j from stage node
* j mod 8 (in the order p0 n0 p1 n1 p2 n2 p3 n3). Band b (0..14) is b ones in
* BAND_T with the vernier on (BAND_V low); band 15, the top, is all 14 off
* and the vernier off. The period is linear in the capacitors switched off:
* a walk of the vernier from band b (b < 14) to 16 sub-units off runs as
* band b + 1, which is then taken as one more BAND_T unit with the vernier
* back on (the swap); from band 14 the walk itself ends on band 15, so the
* band code's whole range (0..15) is the ring's whole range. Every band
* unit's MIM is 8 of the same MIM sub-unit per node, so the vernier tracks
* a band unit at every corner, the MIM's edge term included. Each capacitor
* hangs from VSS behind a transmission gate from its stage node.
* RUN low clamps p0 low and n0 high (a differential state the ring can hold);
* the rise of RUN launches one edge.
* CK: VDD-domain inverter chain from p3 (n3 carries a matched dummy).
.subckt ring VR RUN BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7 BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0 CK VDD VSS
* stage 0: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp0 p0 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp0 p0 n3 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn0 n0 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn0 n0 p3 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 0: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp0 p0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp0 p0 n0 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn0 n0 p0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn0 n0 p0 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 1: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp1 p1 p0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp1 p1 p0 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn1 n1 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn1 n1 n0 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 1: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp1 p1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp1 p1 n1 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn1 n1 p1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn1 n1 p1 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 2: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp2 p2 p1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp2 p2 p1 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn2 n2 n1 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 2: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp2 p2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp2 p2 n2 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn2 n2 p2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn2 n2 p2 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 3: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp3 p3 p2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp3 p3 p2 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn3 n3 n2 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.044 as=2.09 pd=7.78 ps=15.56  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 3: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp3 p3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp3 p3 n3 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn3 n3 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn3 n3 p3 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RUN clamp: p0 to VSS and n0 to VR, each ~1.7x the main device it overrides
XMRN p0 runb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; holds p0 low against MPp0 and LPp0
XMRP n0 RUN VR VR sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16  ; holds n0 at VR against MNn0; off once RUN = VDD >= VR
XMIN runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; RUN inverter (static)
XMIP runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* band units: on each output of the unit's stage, a MIM of 8 sub-units 1.35 x 1.35 um (4.5 fF
* typical each, 36 fF the unit) from VSS to its plate cb, and a transmission gate from the stage
* node to cb. The unit is sized for the band step against the DCR's fine span: at 1.6 um the
* steps of the top bands left 21 % of overlap.
* BAND_T low = gate on = the capacitor loads the node; BAND_T high = off, and cb holds still on its MIM.
* The gate's terminals stay inside the node's swing whether it is on or off, and its gates swing
* 0..VR from two inverters on VR (nband the inverse of BAND_T, pband its copy), so no switch sees
* more than the ring's own rails. Gates driven to VDD left 40 mV at ff against a node that dips
* below VSS; a MIM switched from its plate to a rail saw 2.7 V (the plate bounced past the rail).
* NMOS 4/0.15 low-Vt, PMOS 3/0.15: the gate is weakest at mid-swing, and behind a weaker one the
* capacitor counts less on faster edges, so the band step fell by half from band 0 to 14 (2/2 um,
* standard Vt); the low-Vt NMOS buys back the overdrive that the 0..VR gates take away. Each
* extra um loads the top band through the node-side junctions, so each gate is drawn as two
* fingers sharing the node-side column (ad, pd: half of one finger's).
* A bit's two inverters share one source diffusion, so each has half of it (as, ps).
XI0N nband_t0 BAND_T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI0P nband_t0 BAND_T0 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI0BN pband_t0 nband_t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI0BP pband_t0 nband_t0 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC0p0 VSS cb0p0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS0p0N p0 nband_t0 cb0p0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS0p0P p0 pband_t0 cb0p0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC0n0 VSS cb0n0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS0n0N n0 nband_t0 cb0n0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS0n0P n0 pband_t0 cb0n0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI1N nband_t1 BAND_T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI1P nband_t1 BAND_T1 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI1BN pband_t1 nband_t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI1BP pband_t1 nband_t1 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC1p1 VSS cb1p1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS1p1N p1 nband_t1 cb1p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS1p1P p1 pband_t1 cb1p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC1n1 VSS cb1n1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS1n1N n1 nband_t1 cb1n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS1n1P n1 pband_t1 cb1n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI2N nband_t2 BAND_T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI2P nband_t2 BAND_T2 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI2BN pband_t2 nband_t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI2BP pband_t2 nband_t2 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC2p2 VSS cb2p2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS2p2N p2 nband_t2 cb2p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS2p2P p2 pband_t2 cb2p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC2n2 VSS cb2n2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS2n2N n2 nband_t2 cb2n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS2n2P n2 pband_t2 cb2n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI3N nband_t3 BAND_T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI3P nband_t3 BAND_T3 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI3BN pband_t3 nband_t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI3BP pband_t3 nband_t3 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC3p3 VSS cb3p3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS3p3N p3 nband_t3 cb3p3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS3p3P p3 pband_t3 cb3p3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC3n3 VSS cb3n3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS3n3N n3 nband_t3 cb3n3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS3n3P n3 pband_t3 cb3n3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI4N nband_t4 BAND_T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI4P nband_t4 BAND_T4 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI4BN pband_t4 nband_t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI4BP pband_t4 nband_t4 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC4p0 VSS cb4p0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS4p0N p0 nband_t4 cb4p0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS4p0P p0 pband_t4 cb4p0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC4n0 VSS cb4n0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS4n0N n0 nband_t4 cb4n0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS4n0P n0 pband_t4 cb4n0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI5N nband_t5 BAND_T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI5P nband_t5 BAND_T5 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI5BN pband_t5 nband_t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI5BP pband_t5 nband_t5 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC5p1 VSS cb5p1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS5p1N p1 nband_t5 cb5p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS5p1P p1 pband_t5 cb5p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC5n1 VSS cb5n1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS5n1N n1 nband_t5 cb5n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS5n1P n1 pband_t5 cb5n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI6N nband_t6 BAND_T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI6P nband_t6 BAND_T6 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI6BN pband_t6 nband_t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI6BP pband_t6 nband_t6 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC6p2 VSS cb6p2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS6p2N p2 nband_t6 cb6p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS6p2P p2 pband_t6 cb6p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC6n2 VSS cb6n2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS6n2N n2 nband_t6 cb6n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS6n2P n2 pband_t6 cb6n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI7N nband_t7 BAND_T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI7P nband_t7 BAND_T7 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI7BN pband_t7 nband_t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI7BP pband_t7 nband_t7 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC7p3 VSS cb7p3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS7p3N p3 nband_t7 cb7p3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS7p3P p3 pband_t7 cb7p3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC7n3 VSS cb7n3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS7n3N n3 nband_t7 cb7n3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS7n3P n3 pband_t7 cb7n3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI8N nband_t8 BAND_T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI8P nband_t8 BAND_T8 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI8BN pband_t8 nband_t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI8BP pband_t8 nband_t8 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC8p0 VSS cb8p0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS8p0N p0 nband_t8 cb8p0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS8p0P p0 pband_t8 cb8p0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC8n0 VSS cb8n0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS8n0N n0 nband_t8 cb8n0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS8n0P n0 pband_t8 cb8n0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI9N nband_t9 BAND_T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI9P nband_t9 BAND_T9 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI9BN pband_t9 nband_t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI9BP pband_t9 nband_t9 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC9p1 VSS cb9p1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS9p1N p1 nband_t9 cb9p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS9p1P p1 pband_t9 cb9p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC9n1 VSS cb9n1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS9n1N n1 nband_t9 cb9n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS9n1P n1 pband_t9 cb9n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI10N nband_t10 BAND_T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI10P nband_t10 BAND_T10 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI10BN pband_t10 nband_t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI10BP pband_t10 nband_t10 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC10p2 VSS cb10p2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS10p2N p2 nband_t10 cb10p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS10p2P p2 pband_t10 cb10p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC10n2 VSS cb10n2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS10n2N n2 nband_t10 cb10n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS10n2P n2 pband_t10 cb10n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI11N nband_t11 BAND_T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI11P nband_t11 BAND_T11 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI11BN pband_t11 nband_t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI11BP pband_t11 nband_t11 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC11p3 VSS cb11p3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS11p3N p3 nband_t11 cb11p3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS11p3P p3 pband_t11 cb11p3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC11n3 VSS cb11n3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS11n3N n3 nband_t11 cb11n3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS11n3P n3 pband_t11 cb11n3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI12N nband_t12 BAND_T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI12P nband_t12 BAND_T12 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI12BN pband_t12 nband_t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI12BP pband_t12 nband_t12 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC12p0 VSS cb12p0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS12p0N p0 nband_t12 cb12p0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS12p0P p0 pband_t12 cb12p0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC12n0 VSS cb12n0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS12n0N n0 nband_t12 cb12n0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS12n0P n0 pband_t12 cb12n0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XI13N nband_t13 BAND_T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI13P nband_t13 BAND_T13 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI13BN pband_t13 nband_t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XI13BP pband_t13 nband_t13 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XC13p1 VSS cb13p1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS13p1N p1 nband_t13 cb13p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS13p1P p1 pband_t13 cb13p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
XC13n1 VSS cb13n1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 m=8
XS13n1N n1 nband_t13 cb13n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS13n1P n1 pband_t13 cb13n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
* vernier: 16 sub-units, each one MIM sub-unit (an eighth of a node's band unit) on a plate of its
* own, BAND_V[j] on stage node j mod 8, behind the smallest gate (0.42/0.15, the NMOS low-Vt),
* about an eighth of a unit's: a longer gate made the sub-units weaker than a unit's eighth on
* fast edges, and the vernier's share of a band step then moved with the corner.
XIV0N nband_v0 BAND_V0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV0P nband_v0 BAND_V0 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV0BN pband_v0 nband_v0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV0BP pband_v0 nband_v0 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV0 VSS cbv0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV0N p0 nband_v0 cbv0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV0P p0 pband_v0 cbv0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV1N nband_v1 BAND_V1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV1P nband_v1 BAND_V1 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV1BN pband_v1 nband_v1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV1BP pband_v1 nband_v1 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV1 VSS cbv1 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV1N n0 nband_v1 cbv1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV1P n0 pband_v1 cbv1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2N nband_v2 BAND_V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV2P nband_v2 BAND_V2 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV2BN pband_v2 nband_v2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV2BP pband_v2 nband_v2 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV2 VSS cbv2 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV2N p1 nband_v2 cbv2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV2P p1 pband_v2 cbv2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3N nband_v3 BAND_V3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV3P nband_v3 BAND_V3 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV3BN pband_v3 nband_v3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV3BP pband_v3 nband_v3 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV3 VSS cbv3 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV3N n1 nband_v3 cbv3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV3P n1 pband_v3 cbv3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4N nband_v4 BAND_V4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV4P nband_v4 BAND_V4 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV4BN pband_v4 nband_v4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV4BP pband_v4 nband_v4 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV4 VSS cbv4 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV4N p2 nband_v4 cbv4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV4P p2 pband_v4 cbv4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV5N nband_v5 BAND_V5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV5P nband_v5 BAND_V5 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV5BN pband_v5 nband_v5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV5BP pband_v5 nband_v5 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV5 VSS cbv5 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV5N n2 nband_v5 cbv5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV5P n2 pband_v5 cbv5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV6N nband_v6 BAND_V6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV6P nband_v6 BAND_V6 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV6BN pband_v6 nband_v6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV6BP pband_v6 nband_v6 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV6 VSS cbv6 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV6N p3 nband_v6 cbv6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV6P p3 pband_v6 cbv6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV7N nband_v7 BAND_V7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV7P nband_v7 BAND_V7 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV7BN pband_v7 nband_v7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV7BP pband_v7 nband_v7 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV7 VSS cbv7 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV7N n3 nband_v7 cbv7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV7P n3 pband_v7 cbv7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV8N nband_v8 BAND_V8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV8P nband_v8 BAND_V8 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV8BN pband_v8 nband_v8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV8BP pband_v8 nband_v8 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV8 VSS cbv8 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV8N p0 nband_v8 cbv8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV8P p0 pband_v8 cbv8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV9N nband_v9 BAND_V9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV9P nband_v9 BAND_V9 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV9BN pband_v9 nband_v9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV9BP pband_v9 nband_v9 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV9 VSS cbv9 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV9N n0 nband_v9 cbv9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV9P n0 pband_v9 cbv9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV10N nband_v10 BAND_V10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV10P nband_v10 BAND_V10 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV10BN pband_v10 nband_v10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV10BP pband_v10 nband_v10 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV10 VSS cbv10 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV10N p1 nband_v10 cbv10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV10P p1 pband_v10 cbv10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV11N nband_v11 BAND_V11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV11P nband_v11 BAND_V11 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV11BN pband_v11 nband_v11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV11BP pband_v11 nband_v11 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV11 VSS cbv11 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV11N n1 nband_v11 cbv11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV11P n1 pband_v11 cbv11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV12N nband_v12 BAND_V12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV12P nband_v12 BAND_V12 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV12BN pband_v12 nband_v12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV12BP pband_v12 nband_v12 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV12 VSS cbv12 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV12N p2 nband_v12 cbv12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV12P p2 pband_v12 cbv12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV13N nband_v13 BAND_V13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV13P nband_v13 BAND_V13 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV13BN pband_v13 nband_v13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV13BP pband_v13 nband_v13 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV13 VSS cbv13 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV13N n2 nband_v13 cbv13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV13P n2 pband_v13 cbv13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV14N nband_v14 BAND_V14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV14P nband_v14 BAND_V14 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV14BN pband_v14 nband_v14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV14BP pband_v14 nband_v14 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV14 VSS cbv14 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV14N p3 nband_v14 cbv14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV14P p3 pband_v14 cbv14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV15N nband_v15 BAND_V15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV15P nband_v15 BAND_V15 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV15BN pband_v15 nband_v15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XIV15BP pband_v15 nband_v15 VR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCV15 VSS cbv15 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
XSV15N n3 nband_v15 cbv15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV15P n3 pband_v15 cbv15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer, VDD domain. The first inverter sees 0..VR: its PMOS (|Vt| ~0.8 V) stays off at
* VR >= 0.8 VDD; NMOS/PMOS ratio puts the threshold near VR/2 for ~50 % duty.
XB1N b1 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P b1 p3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N d1 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dummy: equal load on n3
XD1P d1 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dummy
XB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16
XB3N CK b2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.9343 as=1.9343 pd=14.5 ps=14.5  ; drives 100 fF + divider and prescaler
XB3P CK b2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=3.48 as=3.48 pd=25.74 ps=25.74
* (the CLK_OUT pin's 100 fF and the divider and prescaler inputs are loads outside the cell)
* No wire-load capacitors: the ring is drawn (layout/ring.py), and signoff simulates the extracted
* netlist, whose wiring capacitance replaces them (docs/layout.md). This schematic alone is the bare
* ring, the reference of the drawing's speed factor (benches/measure/osc.py --drawn).
.ends ring

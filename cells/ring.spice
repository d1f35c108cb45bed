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
* a band unit at every corner, the MIM's edge term included.
* RUN low clamps p0 low and n0 high (a differential state the ring can hold);
* the rise of RUN launches one edge.
* CK: VDD-domain inverter chain from p3 (n3 carries a matched dummy).
.subckt ring VR RUN BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7 BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0 CK VDD VSS
* stage 0: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp0 p0 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp0 p0 n3 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn0 n0 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn0 n0 p3 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 0: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp0 p0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp0 p0 n0 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn0 n0 p0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn0 n0 p0 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 1: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp1 p1 p0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp1 p1 p0 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn1 n1 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn1 n1 n0 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 1: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp1 p1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp1 p1 n1 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn1 n1 p1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn1 n1 p1 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 2: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp2 p2 p1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp2 p2 p1 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn2 n2 n1 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 2: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp2 p2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp2 p2 n2 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn2 n2 p2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn2 n2 p2 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 3: main inverters: NMOS L 0.25 (flicker; longer misses R6 at ss after the 0.65 wire factor), PMOS L 0.15 (|Vt| ~0.8 V at 0.9 VDD leaves no room)
XMNp3 p3 p2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPp3 p3 p2 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
XMNn3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.25 ad=1.04 as=1.04 pd=7.78 ps=7.78  ; pull-down
XMPn3 n3 n2 VR VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=15 ps=15  ; pull-up, 2x NMOS width for equal edges; bulk at VDD: body effect adds ~6 % fine span
* stage 3: latch pair, ~0.4 of the main drive: holds p/n complementary without stalling the edge
XLNp3 p3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPp3 p3 n3 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNn3 n3 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPn3 n3 p3 VR VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RUN clamp: p0 to VSS and n0 to VR, each ~1.7x the main device it overrides
XMRN p0 runb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; holds p0 low against MPp0 and LPp0
XMRP n0 RUN VR VR sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6  ; holds n0 at VR against MNn0; off once RUN = VDD >= VR
XMIN runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; RUN inverter (static)
XMIP runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* band capacitors: on each output a band unit of 8 MIM sub-units 1.6 x 1.6 um (6.1 fF typical each,
* 49 fF the unit; 1.6 um keeps band 0 at code 0 below 455 MHz at ff, where the MIM's perimeter term
* is lowest) on one bottom plate, PMOS switch to VDD:
* BAND_T low = switch on = capacitor loads the node; BAND_T high = switch off (no inverter needed).
* A 200 kohm xhigh-poly resistor holds each plate's average at 0 V, so an off plate swings inside the
* rails (no drain-diode clamping, no start-dependent frequency); 9 uA while its switch is on.
XC0p0 p0 cb0p0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS0p0 cb0p0 BAND_T0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0p0 cb0p0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC0n0 n0 cb0n0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS0n0 cb0n0 BAND_T0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0n0 cb0n0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC1p1 p1 cb1p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS1p1 cb1p1 BAND_T1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1p1 cb1p1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC1n1 n1 cb1n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS1n1 cb1n1 BAND_T1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1n1 cb1n1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC2p2 p2 cb2p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS2p2 cb2p2 BAND_T2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2p2 cb2p2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC2n2 n2 cb2n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS2n2 cb2n2 BAND_T2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2n2 cb2n2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC3p3 p3 cb3p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS3p3 cb3p3 BAND_T3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3p3 cb3p3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC3n3 n3 cb3n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS3n3 cb3n3 BAND_T3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3n3 cb3n3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC4p0 p0 cb4p0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS4p0 cb4p0 BAND_T4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4p0 cb4p0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC4n0 n0 cb4n0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS4n0 cb4n0 BAND_T4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4n0 cb4n0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC5p1 p1 cb5p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS5p1 cb5p1 BAND_T5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5p1 cb5p1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC5n1 n1 cb5n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS5n1 cb5n1 BAND_T5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5n1 cb5n1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC6p2 p2 cb6p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS6p2 cb6p2 BAND_T6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6p2 cb6p2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC6n2 n2 cb6n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS6n2 cb6n2 BAND_T6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6n2 cb6n2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC7p3 p3 cb7p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS7p3 cb7p3 BAND_T7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7p3 cb7p3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC7n3 n3 cb7n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS7n3 cb7n3 BAND_T7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7n3 cb7n3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC8p0 p0 cb8p0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS8p0 cb8p0 BAND_T8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8p0 cb8p0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC8n0 n0 cb8n0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS8n0 cb8n0 BAND_T8 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8n0 cb8n0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC9p1 p1 cb9p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS9p1 cb9p1 BAND_T9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR9p1 cb9p1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC9n1 n1 cb9n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS9n1 cb9n1 BAND_T9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR9n1 cb9n1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC10p2 p2 cb10p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS10p2 cb10p2 BAND_T10 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR10p2 cb10p2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC10n2 n2 cb10n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS10n2 cb10n2 BAND_T10 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR10n2 cb10n2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC11p3 p3 cb11p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS11p3 cb11p3 BAND_T11 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR11p3 cb11p3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC11n3 n3 cb11n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS11n3 cb11n3 BAND_T11 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR11n3 cb11n3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC12p0 p0 cb12p0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS12p0 cb12p0 BAND_T12 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR12p0 cb12p0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC12n0 n0 cb12n0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS12n0 cb12n0 BAND_T12 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR12n0 cb12n0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC13p1 p1 cb13p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS13p1 cb13p1 BAND_T13 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR13p1 cb13p1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
XC13n1 n1 cb13n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XS13n1 cb13n1 BAND_T13 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR13n1 cb13n1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35
* vernier: 16 sub-units, each one MIM sub-unit (an eighth of a node's band unit) with its own plate
* and a switch w 4/8 (the unit's R.C). No bleeder: a poly bleeder of 8 x the unit's resistance
* carries 8 x its plate capacitance (poly's C.G is fixed by its sheet), which loaded an off sub-unit
* like a third of its MIM (top band 1144 against 1220 MHz, tt); without one an off plate rests on its
* switch's drain junction, peaks a diode drop over VDD after the first cycles, and draws nothing
* while on. The swap of 16 sub-units for a band unit leaves ~2 % of the band step (the unit's
* bleeder and wider switch): measured by the oscillator bench (vernier_ratio) and learnt by the logic.
XCV0 p0 cbv0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV0 cbv0 BAND_V0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV1 n0 cbv1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV1 cbv1 BAND_V1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV2 p1 cbv2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV2 cbv2 BAND_V2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV3 n1 cbv3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV3 cbv3 BAND_V3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV4 p2 cbv4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV4 cbv4 BAND_V4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV5 n2 cbv5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV5 cbv5 BAND_V5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV6 p3 cbv6 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV6 cbv6 BAND_V6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV7 n3 cbv7 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV7 cbv7 BAND_V7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV8 p0 cbv8 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV8 cbv8 BAND_V8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV9 n0 cbv9 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV9 cbv9 BAND_V9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV10 p1 cbv10 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV10 cbv10 BAND_V10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV11 n1 cbv11 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV11 cbv11 BAND_V11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV12 p2 cbv12 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV12 cbv12 BAND_V12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV13 n2 cbv13 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV13 cbv13 BAND_V13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV14 p3 cbv14 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV14 cbv14 BAND_V14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCV15 n3 cbv15 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XSV15 cbv15 BAND_V15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffer, VDD domain. The first inverter sees 0..VR: its PMOS (|Vt| ~0.8 V) stays off at
* VR >= 0.8 VDD; NMOS/PMOS ratio puts the threshold near VR/2 for ~50 % duty.
XB1N b1 p3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P b1 p3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N d1 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dummy: equal load on n3
XD1P d1 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dummy
XB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XB3N CK b2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; drives 100 fF + divider and prescaler
XB3P CK b2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
* (the CLK_OUT pin's 100 fF and the divider and prescaler inputs are loads outside the cell)
* No wire-load capacitors: the ring is drawn (layout/ring.py), and signoff simulates the extracted
* netlist, whose wiring capacitance replaces them (docs/layout.md). This schematic alone is the bare
* ring, the reference of the drawing's speed factor (benches/measure/osc.py --drawn).
.ends ring

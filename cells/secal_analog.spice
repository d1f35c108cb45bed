* secal_analog: every analog block of SECAL, wired as the architecture's block diagram.
* A parent, not a leaf: decks .include it after the leaf cells (signoff supplies those).
* REF_IN is the CMOS reference pin; the digital controls come from the loop logic.
.subckt secal_analog REF_IN DCR_EN RUN PSC_RSTB PFD_RSTB SYNC N4 N3 N2 N1 N0 BAND_T13
+ BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7 BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2
+ BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6
+ FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP11 PROP10
+ PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 REF FCLK PSC SGN RUP RDN BBUP CK VR VDD VSS
* reference buffer: REF_IN -> REF
Xrefbuf REF_IN REF VDD VSS refbuf
* bang-bang detector; FB is FCLK, and FCLK's falling edge is the retimer's strobe
Xbbpd REF FCLK PFD_RSTB FCLK RUP RDN SGN BBUP BBDN VDD VSS bbpd
* DCR: PMOS legs from VDD to VR; the proportional bank switched by BBUP (direct path)
Xdcr DCR_EN FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7 FINE_T6 FINE_T5
+ FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH PROP11 PROP10 PROP9
+ PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0 BBUP VR VDD VSS dcr
* ring on VR with capacitive bands and the vernier; CK drives the divider, the prescaler and CLK_OUT
Xring VR RUN BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7 BAND_T6
+ BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0 CK VDD VSS ring
CCLK CK VSS 100f  ; the CLK_OUT pin's load (outside the drawn ring)
Xdiv CK N4 N3 N2 N1 N0 SYNC FCLK VDD VSS divider
Xpsc CK PSC_RSTB PSC VDD VSS prescaler
.ends secal_analog

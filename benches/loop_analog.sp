* every analog block of the loop in transistors, with the logic's pin loads
.include ../cells/bbpd.spice
.include ../cells/secal_analog.spice

Xana REF_IN DCR_EN RUN PSC_RSTB PFD_RSTB SYNC N4 N3 N2 N1 N0
+ BAND_T13 BAND_T12 BAND_T11 BAND_T10 BAND_T9 BAND_T8 BAND_T7
+ BAND_T6 BAND_T5 BAND_T4 BAND_T3 BAND_T2 BAND_T1 BAND_T0
+ BAND_V15 BAND_V14 BAND_V13 BAND_V12 BAND_V11 BAND_V10 BAND_V9 BAND_V8 BAND_V7 BAND_V6 BAND_V5 BAND_V4 BAND_V3 BAND_V2 BAND_V1 BAND_V0
+ FINE_T14 FINE_T13 FINE_T12 FINE_T11 FINE_T10 FINE_T9 FINE_T8 FINE_T7
+ FINE_T6 FINE_T5 FINE_T4 FINE_T3 FINE_T2 FINE_T1 FINE_T0 FINE_B3 FINE_B2 FINE_B1 FINE_B0 DITH
+ PROP11 PROP10 PROP9 PROP8 PROP7 PROP6 PROP5 PROP4 PROP3 PROP2 PROP1 PROP0
+ REF FCLK PSC SGN RUP RDN BBUP CK VR VDDA 0 secal_analog

* the logic's pins: REF, FCLK and PSC each a clock root with its route (a dfrtp_1 CLK pin and
* 150 um of met3 for REF; a clkbuf_16 A pin and 100 um of met2 for FCLK and PSC), and the
* detector's outputs each a dfrtp_1 D pin and 150 um of met1
CREFPIN REF 0 34f
CFCLKPIN FCLK 0 27.4f
CPSCPIN PSC 0 27.4f
CSGNPIN SGN 0 28f
CRUPPIN RUP 0 28f
CRDNPIN RDN 0 28f

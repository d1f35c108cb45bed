* refbuf: SECAL reference input buffer (50 MHz, CMOS-level input, edges up to 2 ns).
* An input inverter whose output node xs is held by a weak latch (the output inverter and a
* feedback inverter of long devices): the input must overpower the feedback to flip xs, which
* gives the hysteresis; once xs crosses the output inverter's trip point the latch regenerates,
* so a 2 ns edge costs little delay. Hysteresis 78 mV at tt, 71 mV at ss and ff, about VDD/2
* (benches/measure/det.py, refbuf_hyst_mv).
* (A classic 6-device Schmitt gave 0.3 to 0.6 V of hysteresis and 0.45 to 0.55 ns of delay on a
* 2 ns edge: docs/failures.md.) OUT follows IN (two inversions).
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt refbuf IN OUT VDD VSS
* input inverter: wide so that it switches xs early on a slow edge (3:1 and 1 um gave 0.29 ns at
* tt and 0.36 ns at ss); P:N = 3:1 puts the trip point near mid-supply against the feedback
XP1 xs IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
XN1 xs IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
* feedback inverter (OUT -> xs): long and narrow, ~1/15 of the input stage's drive; it sets
* the hysteresis. The NMOS is longer than the PMOS to centre the band on VDD/2.
XPF xs OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4
XNF xs OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3
* output inverter: drives the PFD's REF input and the REF logic clock pin (~10 fF)
XPO OUT xs VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNO OUT xs VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* wire loads
Cw1 xs VSS 1.5f
Cw2 OUT VSS 1.5f
.ends refbuf

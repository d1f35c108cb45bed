* refbuf: SECAL reference input buffer (50 MHz, CMOS-level input, edges up to 2 ns).
* An input inverter whose output node xs is held by a weak latch (the output inverter and a
* feedback inverter of long devices): the input must overpower the feedback to flip xs, which
* gives the hysteresis; once xs crosses the output inverter's trip point the latch regenerates,
* so a 2 ns edge costs little delay. Trip points at tt ~0.92 V rising, ~0.85 V falling.
* (A classic 6-device Schmitt gave 0.3 to 0.6 V of hysteresis and 0.45 to 0.55 ns of delay on a
* 2 ns edge: docs/failures.md.) OUT follows IN (two inversions).
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65).
.subckt refbuf IN OUT VDD VSS
* input inverter: wide so that it switches xs early on a slow edge; P:N = 3:1 puts the trip
* point near mid-supply against the feedback below
XP1 xs IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15
XN1 xs IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* feedback inverter (OUT -> xs): long and narrow, ~1/10 of the input stage's drive; it sets
* ~80 mV of hysteresis. The NMOS is longer than the PMOS to centre the band on VDD/2.
XPF xs OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
XNF xs OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
* output inverter: drives the PFD's REF input and the REF logic clock pin (~10 fF)
XPO OUT xs VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNO OUT xs VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* wire loads
Cw1 xs VSS 1f
Cw2 OUT VSS 1.5f
.ends refbuf

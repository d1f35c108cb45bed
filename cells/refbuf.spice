* refbuf: SECAL reference input buffer (50 MHz, CMOS-level input, edges up to 2 ns).
* An input inverter whose output node xs is held by a weak latch (the output inverter and a
* feedback inverter of long devices): the input must overpower the feedback to flip xs, which
* gives the hysteresis; once xs crosses the output inverter's trip point the latch regenerates,
* so a 2 ns edge costs little delay. Hysteresis 71 mV at ss, 78 at tt, 70 at ff, about VDD/2
* (benches/measure/det.py, refbuf_hyst_mv).
* Jitter: on a 2 ns edge xs is the chain's most sensitive node; its white noise over the crossing
* sets the added jitter, sigma^2 ~ 2kT.gamma / (gm . s_in^2 . t_c), t_c ~ sqrt(C_xs / gm) the
* time xs takes to cross. Every device is m = 6 copies of the unit that gave 0.62 ps at ss:
* gm and C_xs x 6, so t_c, delay and hysteresis stay, and sigma falls by sqrt(6) (0.25 ps at ss,
* benches/measure/noise.py). Input capacitance 35 to 61 fF (tt); 19 to 24 uW at 50 MHz with
* 0.2 ns input edges (det.py), 35 to 56 uW with 2 ns edges (crowbar current while IN crawls).
* (A classic 6-device Schmitt gave 0.3 to 0.6 V of hysteresis and 0.45 to 0.55 ns of delay on a
* 2 ns edge; the unit cell alone added 0.62 ps at ss: docs/failures.md.) OUT follows IN.
* Wire loads: C on each internal net ~0.55 x its device capacitance (extraction factor 0.65),
* device capacitance measured by AC at 7 biases over the swing, both input states, at tt.
.subckt refbuf IN OUT VDD VSS
* input inverter: wide so that it switches xs early on a slow edge (3:1 and 1 um gave 0.29 ns at
* tt and 0.36 ns at ss); P:N = 3:1 puts the trip point near mid-supply against the feedback;
* m = 6 for the jitter (m = 1: 0.62 ps at ss, 0.57 at tt)
XP1 xs IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6
XN1 xs IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=6
* feedback inverter (OUT -> xs): long and narrow, ~1/14 of the input stage's drive; it sets
* the hysteresis (w 0.42 gave 67 mV at ss and ff with these wire loads, 0.48 gave 76 to 83 mV).
* The NMOS is longer than the PMOS to centre the band on VDD/2. m = 6 with the input stage.
XPF xs OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.4 m=6
XNF xs OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.3 m=6
* output inverter: drives the PFD's REF input and the REF logic clock pin (~10 fF) and the
* feedback gates (~20 fF); m = 6 keeps its share of xs's load as in the unit cell
XPO OUT xs VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=6
XNO OUT xs VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=6
* wire loads: xs 30.6 fF of devices, OUT 30.0 fF (without the PFD and clock pin)
Cw1 xs VSS 16.8f
Cw2 OUT VSS 16.5f
.ends refbuf

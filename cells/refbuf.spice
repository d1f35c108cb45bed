* refbuf: SECAL reference input buffer (50 MHz, CMOS-level input, edges up to 2 ns).
* An input inverter whose output xs is held by a weak latch (the output inverter and a feedback
* inverter): the input must overpower the feedback to flip xs, which gives the hysteresis, and
* once xs crosses the output inverter's trip point the latch regenerates, so a 2 ns edge costs
* little delay. OUT follows IN. Hysteresis 40 to 47 mV at tt, ss and ff (32 at ff and 125 C,
* 67 at ss and -40 C).
* Jitter: on a 2 ns edge xs is the most sensitive node; every device is m copies of a unit, so
* gm and C_xs scale together and the noise of xs over its crossing falls by sqrt(m).
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for each of the m copies. Wire loads: 0.55 x
* each net's device capacitance with the junctions (mean over the swing at tt,
* benches/measure/det.py --net-caps refbuf).
.subckt refbuf IN OUT VDD VSS
* input inverter, LVT: at ss and -40 C a regular pair has Vtn + |Vtp| ~ VDD and switched only
* ~0.2 V past mid-supply (0.53 ns on a 2 ns edge, 250 mV of hysteresis). The PMOS is the LVT at
* its least length (0.35); m = 6 for the jitter (the m = 1 cell gave 0.62 ps at ss)
XP1 xs IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
XN1 xs IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
* feedback inverter (OUT -> xs), ~1/14 of the input stage's drive: three short copies rather than
* six long ones, so its gates add 5 fF to OUT and not 28 fF; the NMOS is longer to centre the
* band on VDD/2
XPF xs OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XNF xs OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
* output inverter: the PFD's REF input, the logic's REF clock pin and ~150 um of wire (~37 fF)
XPO OUT xs VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=6
XNO OUT xs VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=6

* wire loads
Cwxs xs VSS 24f
Cwin IN VSS 41f
Cwout OUT VSS 7.5f
.ends refbuf

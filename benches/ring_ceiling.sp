SECAL ring ceiling: the ring alone at its top, every band and vernier capacitor off, VR at VDD
* The ring (cells/ring.spice; signoff replaces it with the netlist extracted from layout/ring.py)
* with VR tied to VDD (every DCR code can only lower this), BAND_T13..0 and BAND_V15..0 high
* (every switch off: band 15, the 14 units and the vernier's 16 sub-units off, the ring's top), RUN
* rising at 0.2 ns from a logic inverter to launch it, and CK loaded by the CLK_OUT pin (100 fF) and
* the divider and prescaler cells, held (SYNC and RSTB low) on a supply of their own. f_vdd_mhz is CK's frequency averaged over the 10 cycles from its 6th rising edge (the
* start-up transient is over by the 3rd). Limit (locked, signoff/ring.limits.toml): >= 800 MHz.
.include ../cells/ring.spice
.include ../cells/divider.spice
.include ../cells/prescaler.spice

Vdd vdd 0 {vdd}
Vrunb runb 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
XRN run runb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRP run runb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR vdd run vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ck vdd 0 ring
Cck ck 0 100f   $ CLK_OUT pin
Vdv dv_vdd 0 {vdd}
Xdiv ck dv_vdd 0 0 0 0 0 dv_fclk dv_vdd 0 divider
Xpsc ck 0 dv_psc dv_vdd 0 prescaler
* CK in units of VDD: its mid-swing crossing is 0.5 at every corner
Eck ckn 0 ck 0 {1/vdd}

.tran 10p 25n
.control
set num_threads=1
option method=trap
run
meas tran t_a when v(ckn)=0.5 rise=6
meas tran t_b when v(ckn)=0.5 rise=16
let f_vdd_mhz = 10 / (t_b - t_a) / 1e6
echo "f_vdd_mhz = $&f_vdd_mhz"
.endc
.end

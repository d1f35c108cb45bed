SECAL ring ceiling: the ring alone at its top, every band and vernier capacitor off, VR at VDD
* The ring (cells/ring.spice; signoff replaces it with the netlist extracted from layout/ring.py)
* with VR tied to VDD (every DCR code can only lower this), BAND_T13..0 and BAND_V15..0 high
* (every switch off: band 15, the 14 units and the vernier's 16 sub-units off, the ring's top), RUN
* rising at 0.2 ns to launch it, and CK loaded by 120 fF: the CLK_OUT pin (100 fF) plus the divider's and prescaler's
* inputs. f_vdd_mhz is CK's frequency averaged over the 10 cycles from its 6th rising edge (the
* start-up transient is over by the 3rd). Limit (locked, signoff/ring.limits.toml): >= 800 MHz.
.include ../cells/ring.spice

Vdd vdd 0 {vdd}
Vrun run 0 pwl(0 0 0.2n 0 0.25n {vdd})
XR vdd run vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ck vdd 0 ring
Cck ck 0 120f   $ CLK_OUT pin 100 fF, divider and prescaler inputs 20 fF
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

# SECAL loop logic (secal_logic): timing constraints for the OpenROAD flow on sky130hd.
# Units: ns and pF (sky130_fd_sc_hd Liberty). Read by the flow at every step and again on the
# built clock tree (post_cts.tcl sets ::clock_tree_built first); flow/run.py reads it on the
# final design. Ports and leaf pins only: the layout is timed flat.

# ---------------------------------------------------------------------------------------------
# Clocks. Each is timed at its maximum frequency.
#   REF  - the 50 MHz reference after refbuf (specification): 20 ns.
#   PSC  - the prescaler output, CK/8. The top of the ring's measured range, band 15 at full fine
#          code at the ff corner, is 1599 MHz (the sign-off run's range_high at ff), so
#          PSC <= 1599/8 = 200 MHz: 5.0 ns. 50 % duty (a divide-by-8 of a 50 % CK).
#   FCLK - the divider output, CK/N with N >= 10: <= 160 MHz: 6.25 ns. It rises N CK cycles after
#          its last rise and falls floor(N/2) CK cycles after each rise, so its low phase (fall to
#          rise, where the retimer's SGN, RUP and RDN travel) is at least half the period: the
#          waveform is taken at 50 %, the shortest low phase (N = 10).
create_clock -name REF  -period 20.0 [get_ports ref_clk]
create_clock -name PSC  -period 5.0  -waveform {0 2.5}   [get_ports psc]
create_clock -name FCLK -period 6.25 -waveform {0 3.125} [get_ports fclk]

# Clock edges from the analog blocks: the ring buffer, divider, prescaler and refbuf drive the
# clock pins with about 100 ps edges (transistor benches); 0.05 ns of jitter and skew margin on
# setup and hold for every clock (the ring's jitter is ps, REF's buffer below 1 ps rms).
set_clock_transition 0.10 [all_clocks]
set_clock_uncertainty 0.05 [all_clocks]

# The clock tree is built on the real clocks; from then on they are propagated (post_cts.tcl
# sets ::clock_tree_built 1 and reads this file again).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------------------------
# Crossings. REF (the crystal), FCLK and PSC (the ring, through the divider and the prescaler)
# have no fixed phase relation: they are asynchronous to each other. The RTL crosses them only
# through
#   sync2      two-flop synchronisers for levels and toggles (and xing_word's req and ack),
#   xing_word  toggle-and-hold words: the source holds the word, toggles req; the destination
#              takes the word two or more of its own cycles after req reaches its synchroniser,
#   rst_sync   each domain's reset, asserted by rst_n (and by wake's dom_rst from REF into the FCLK
#              reset synchronisers) and released on the domain's own clock.
# Rather than clock groups or full false paths, which would drop every bound, each path that
# goes from one of these clocks to another keeps a max delay of the destination clock's period,
# with clock latency ignored (data path only), and no hold check. A held word is taken at least
# two destination cycles after its req is sampled, so one destination period on its data is
# safe; a synchroniser's first flop then has a whole period to resolve. Paths within one clock
# are untouched: every same-domain path keeps its full setup and hold check. flow/run.py lists
# the endpoints of the cross-clock paths, which must all be synchroniser first stages,
# held-word destinations and reset synchronisers.
foreach {from to} {REF FCLK REF PSC FCLK REF FCLK PSC PSC REF PSC FCLK} {
  set tper [get_property [get_clocks $to] period]
  set_max_delay $tper -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# ---------------------------------------------------------------------------------------------
# Inputs.
# The port delays count from the clock at its port: the analog blocks that launch and take the
# logic's signals are clocked by the same nets ahead of the logic's clock tree.

# SGN, RUP, RDN: the retimer's TSPC flops, clocked on FCLK's falling edge, drive them through a
# static inverter: 0.3 ns clock-to-output at ss (retimer bench) plus wire; 1.0 ns stated with
# margin. At least 0.1 ns after the fall. The logic takes them on FCLK's rising edge.
set_input_delay -clock FCLK -clock_fall -max 1.0 [get_ports {sgn rup rdn}]
set_input_delay -clock FCLK -clock_fall -min 0.1 [get_ports {sgn rup rdn}]

# The host port (APB) and the standby pin: a host register clocked by REF drives them and takes
# prdata; the host's clock-to-output and the wire across the chip take up to 40 % of REF's period
# (8 ns), at least 0.5 ns. stby is taken by wake's state machine directly, as a REF-synchronous
# input (the RTL has no synchroniser on it: the flow's notes, Findings).
set host_in [get_ports {paddr[*] psel penable pwrite pwdata[*] stby}]
set_input_delay -clock REF -max 8.0 $host_in
set_input_delay -clock REF -min 0.5 $host_in

# rst_n: asynchronous, active low. Its assertion is asynchronous in every domain; its release is
# synchronised by each domain's rst_sync. It keeps a bound of one REF period from the pin to the
# reset synchronisers (and through the gates in front of them) and no hold check.
set_input_delay -clock REF 0.0 [get_ports rst_n]
set_max_delay 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every input is driven by a small cell of the kit's library (the host's or the retimer's
# inverter): a 2x buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ---------------------------------------------------------------------------------------------
# Outputs.

# The DCR legs, the band and vernier capacitors and the dither (band_t, band_v, fine_t, fine_b, prop,
# dith) change on one PSC edge
# (architecture: the whole word on one edge). The legs' gates are analog: they should all have
# moved within a quarter of PSC's shortest period, so the logic's clock-to-pin is at most
# 1.25 ns: an output delay of 3.75 ns at 5.0 ns. No hold requirement beyond a non-negative path.
set dcr_out [get_ports {band_t[*] band_v[*] fine_t[*] fine_b[*] prop[*] dith}]
set_output_delay -clock PSC -max 3.75 $dcr_out
set_output_delay -clock PSC -min 0.0  $dcr_out

# Controls to the analog blocks, from wake in REF: dcr_en, run, psc_rstb, pfd_rstb and sync.
# SYNC and PFD RSTB rise on a REF edge so that the first comparison starts near zero phase: the
# logic's clock-to-pin is at most 2 ns, a tenth of REF (an output delay of 18 ns); the other
# controls and N (static, written in restart) are held to the same bound.
set ctl_out [get_ports {dcr_en run psc_rstb pfd_rstb sync n[*]}]
set_output_delay -clock REF -max 18.0 $ctl_out
set_output_delay -clock REF -min 0.0  $ctl_out

# The host port's read data and the lock and irq pins: taken by the host on the next REF edge
# after its own 40 % (8 ns) of wire and setup.
set host_out [get_ports {prdata[*] lock irq}]
set_output_delay -clock REF -max 8.0 $host_out
set_output_delay -clock REF -min 0.0 $host_out

# Loads: each output drives a kit gate input or a short wire to an analog block: 20 fF.
set_load 0.020 [all_outputs]

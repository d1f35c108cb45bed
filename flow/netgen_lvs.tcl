# LVS: Netgen compares Magic's extraction of the final GDS with the routed netlist (written with
# its supplies by flow/views.tcl), the kit's cell netlists and the kit's netgen setup.
# Environment: SECAL_LAYOUT, SECAL_NETLIST, SECAL_CELLS, SECAL_SETUP.
set c1 [readnet spice $::env(SECAL_LAYOUT)]
set c2 [readnet spice $::env(SECAL_CELLS)]
readnet verilog $::env(SECAL_NETLIST) $c2
lvs "$c1 secal_logic" "$c2 secal_logic" $::env(SECAL_SETUP) lvs.rpt -json
puts "secal netgen done"

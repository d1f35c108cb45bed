# Extraction of the final GDS for LVS: Magic with the sky130A technology, devices and
# connectivity (no parasitics), written as a SPICE netlist for Netgen (secal_logic.spice).
# flow/run.py runs it in its lvs folder. Environment: SECAL_GDS.
drc off
gds read $::env(SECAL_GDS)
load secal_logic
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o secal_logic.spice
puts "secal extracted secal_logic.spice"
quit -noprompt

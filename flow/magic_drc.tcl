# The kit's DRC on the final GDS: Magic with the sky130A technology, full rule style.
# flow/run.py runs it in the run folder; it writes drc.rpt (each rule with its marker count and
# the first boxes) and prints "secal drc_count N". Environment: SECAL_GDS.
drc off
gds read $::env(SECAL_GDS)
load secal_logic
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set f [open drc.rpt w]
puts $f "Magic DRC, style drc(full), on $::env(SECAL_GDS): $count"
foreach {why boxes} [drc listall why] {
  puts $f "[llength $boxes] $why"
  foreach b [lrange $boxes 0 4] { puts $f "    $b" }
}
close $f
puts "secal drc_count $count"
quit -noprompt

# Timing of the routed logic at the kit's slow and fast library corners, each with its own
# extraction (slow: the kit's max RC rules, fast: min), the committed SDC read on the built tree.
# flow/run.py runs it in the run folder and parses its report. Environment: SECAL_OUT (the views
# of flow/views.tcl), SECAL_SDC, SLOW_LIB_FILES, FAST_LIB_FILES.
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(SECAL_OUT)/final_named.odb
set ::clock_tree_built 1
read_sdc $::env(SECAL_SDC)
read_spef -corner slow $::env(SECAL_OUT)/slow.spef
read_spef -corner fast $::env(SECAL_OUT)/fast.spef

puts "secal check_setup"
check_setup -verbose

# The worst slack of every path group (setup and recovery: max; hold and removal: min) at one
# corner.
proc secal_worst {corner dly} {
  set worst ""
  foreach path [find_timing_paths -scenes $corner -path_delay $dly -group_path_count 1 -endpoint_path_count 1] {
    set s [get_property $path slack]
    if {$worst eq "" || $s < $worst} { set worst $s }
  }
  if {$worst eq ""} { error "no constrained $dly path at $corner" }
  return $worst
}
proc secal_tns {corner} {
  set tns 0.0
  foreach path [find_timing_paths -scenes $corner -path_delay max -group_path_count 100000 \
                  -endpoint_path_count 1 -slack_max 0.0] {
    set tns [expr {$tns + [get_property $path slack]}]
  }
  return $tns
}
foreach corner {slow fast} {
  puts "secal corner $corner"
  puts "worst slack max [format %.4f [secal_worst $corner max]]"
  puts "worst slack min [format %.4f [secal_worst $corner min]]"
  puts "tns max [format %.4f [secal_tns $corner]]"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -fields {fanout} -digits 3
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3
  foreach c {REF FCLK PSC} {
    puts "secal worst setup to $c at $corner"
    report_checks -path_delay max -scenes $corner -to [get_clocks $c] -format end -group_path_count 5 -digits 3
  }
}

# The crossings: every endpoint of a path from one clock to another (cross_ends.txt), for
# flow/run.py to check against the synchronisers, the held words and the reset synchronisers.
set f [open $::env(SECAL_OUT)/cross_ends.txt w]
foreach {from to} {REF FCLK REF PSC FCLK REF FCLK PSC PSC REF PSC FCLK} {
  foreach path [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
                  -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint -scenes slow] {
    puts $f "$from $to [get_full_name [get_property $path endpoint]] [get_property $path slack]"
  }
}
close $f

puts "secal design area"
report_design_area
set ncell 0
set nphys 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {tapvpwrvgnd|__fill_|__decap_} [[$inst getMaster] getName]]} { incr nphys } else { incr ncell }
}
puts "secal instance count $ncell"
puts "secal physical-only count $nphys"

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
foreach corner {slow fast} {
  puts "secal corner $corner"
  report_worst_slack -max -corner $corner -digits 3
  report_worst_slack -min -corner $corner -digits 3
  report_tns -max -corner $corner -digits 3
  report_checks -path_delay max -corner $corner -group_path_count 1 -fields {fanout} -digits 3
  report_checks -path_delay min -corner $corner -group_path_count 1 -digits 3
  foreach c {REF FCLK PSC} {
    puts "secal worst setup to $c at $corner"
    report_checks -path_delay max -corner $corner -to [get_clocks $c] -format end -group_path_count 5 -digits 3
  }
}

# The crossings: every endpoint of a path from one clock to another (cross_ends.txt), for
# flow/run.py to check against the synchronisers, the held words and the reset synchronisers.
set f [open $::env(SECAL_OUT)/cross_ends.txt w]
foreach {from to} {REF FCLK REF PSC FCLK REF FCLK PSC PSC REF PSC FCLK} {
  foreach path [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
                  -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint -corner slow] {
    puts $f "$from $to [get_full_name [get_property $path endpoint]] [get_property $path slack]"
  }
}
close $f

puts "secal design area"
report_design_area
puts "secal instance count [llength [get_cells *]]"

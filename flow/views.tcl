# The routed design's views for the checks after the flow (flow/run.py runs it in the run folder).
#   - every net and instance name that is not a plain identifier (Yosys's escaped, flattened
#     names such as \u_pi.ii[23]$_DFFE_PN0P_) gets a plain, unique one: Netgen merges escaped
#     names, and the simulator's VCD must name the nets as OpenROAD does. Ports keep their names.
#   - secal_logic_lvs.v: the routed netlist with its supplies (Netgen's reference);
#   - secal_logic_gl.v: the same without supplies (the gate-level simulation for activity);
#   - slow.spef, fast.spef, tt.spef: OpenRCX with the kit's max, min and nominal rules;
#   - final_named.odb: the renamed design, for timing and power.
# Environment: SECAL_ODB (6_final.odb), SECAL_OUT (folder), SECAL_RCX (folder of the kit's rules).
read_db $::env(SECAL_ODB)
set block [ord::get_db_block]

proc plain {name prefix} {
  regsub -all {[^A-Za-z0-9_]} $name _ s
  if {![regexp {^[A-Za-z]} $s]} { set s "${prefix}$s" }
  return $s
}

set used [dict create]
foreach net [$block getNets] { dict set used [$net getName] 1 }
set renamed_nets 0
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] > 0} { continue }
  set new [plain $name n_]
  if {$new eq $name} { continue }
  set base $new
  set k 0
  while {[dict exists $used $new]} { incr k; set new "${base}_$k" }
  dict set used $new 1
  $net rename $new
  incr renamed_nets
}
set used [dict create]
foreach inst [$block getInsts] { dict set used [$inst getName] 1 }
set renamed_insts 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  set new [plain $name i_]
  if {$new eq $name} { continue }
  set base $new
  set k 0
  while {[dict exists $used $new]} { incr k; set new "${base}_$k" }
  dict set used $new 1
  $inst rename $new
  incr renamed_insts
}
puts "views: renamed $renamed_nets nets and $renamed_insts instances"

set out $::env(SECAL_OUT)
write_db $out/final_named.odb
write_verilog -include_pwr_gnd $out/secal_logic_lvs.v
set physical {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if {[regexp {tapvpwrvgnd|__fill_|__decap_} [$master getName]]} { lappend physical [$master getName] }
  }
}
write_verilog -remove_cells $physical $out/secal_logic_gl.v

foreach {corner rules} {slow max fast min tt nom} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(SECAL_RCX)/rules.openrcx.sky130A.$rules.calibre
  write_spef $out/$corner.spef
  puts "views: $corner.spef from the $rules rules"
}

# The routed layout timed at one corner, with only that corner's Liberty
# loaded: the extracted SPEF, the SDC (with its derate) after the tree.
# Prints 'name = number' lines for bench/flow.py; a figure that can't be read
# is not printed.
set corner $::env(KD_CORNER)
foreach lib $::env(KD_LIBS) { read_liberty $lib }
read_db $::env(KD_ODB)
read_spef $::env(KD_SPEF)
set ::clock_tree_built 1
read_sdc $::env(KD_SDC)
set_propagated_clock [all_clocks]
# the SDC's set_load is timed only once the SPEF is read after it
read_spef $::env(KD_SPEF)

proc found {no_clock unconstrained} {
  set n 0
  foreach error [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained 0 0] {
    puts [lindex $error 0]
    foreach obj [lrange $error 1 5] { puts "  $obj" }
    incr n [expr {[llength $error] - 1}]
  }
  return $n
}

proc slack {side} {
  set s [sta::worst_slack_cmd $side]
  if {abs($s) > 1e-3} { error "no $side path is constrained" }
  return [format %.1f [sta::time_sta_ui $s]]
}

puts "${corner}_register_clock_pins = [llength [all_registers -clock_pins]]"
puts "${corner}_unclocked_register_pins = [found 1 0]"
puts "${corner}_unconstrained_endpoints = [found 0 1]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "${corner}_setup_slack_ps = [slack max]"
puts "${corner}_hold_slack_ps = [slack min]"
puts "${corner}_max_slew_violations = [sta::max_slew_violation_count]"
puts "${corner}_max_cap_violations = [sta::max_capacitance_violation_count]"
puts "${corner}_max_fanout_violations = [sta::max_fanout_violation_count]"

# the layout: cells other than fill, decaps and tap cells, the core and its use
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller] || [$m getType] ne "CORE" || [string match DECAP* [$m getName]]} continue
  incr cells
  set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
puts "${corner}_cells = $cells"
puts "${corner}_core_area_um2 = [format %.1f $core_um2]"
puts "${corner}_utilisation_pct = [format %.1f [expr {100 * $area / $core_um2}]]"
puts "${corner}_sta_done = 1"

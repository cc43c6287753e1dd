# The synthesised netlist timed with the SDC at the slow corner, before any
# placement: every register clock pin must see a clock and every endpoint a
# constraint. Prints 'name = number' lines for bench/flow.py.
foreach lib $::env(KD_LIBS) { read_liberty $lib }
read_db $::env(KD_ODB)
read_sdc $::env(KD_SDC)

# sta::check_timing_cmd gives, for each kind of trouble found, its message and
# then the pins or ports it found (the list behind check_setup -verbose).
proc found {no_clock unconstrained} {
  set n 0
  foreach error [sta::check_timing_cmd 0 0 0 $no_clock $unconstrained 0 0] {
    puts [lindex $error 0]
    foreach obj [lrange $error 1 5] { puts "  $obj" }
    incr n [expr {[llength $error] - 1}]
  }
  return $n
}

set registers [llength [all_registers -clock_pins]]
set unclocked [found 1 0]
set unconstrained [found 0 1]
puts "early_register_clock_pins = $registers"
puts "early_unclocked_register_pins = $unclocked"
puts "early_unconstrained_endpoints = $unconstrained"
report_worst_slack -max -digits 1
puts "early_check_done = 1"

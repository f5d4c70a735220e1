# the routed block, reported corner by corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# reset has no input delay, only its bound, so that check is left out
puts "== constraints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

foreach corner $::env(CORNERS) {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 5 -format summary -digits 3
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -group_path_count 5 -format summary -digits 3
}

puts "== antenna"
check_antennas

# taps and fillers are left out of the area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE CORE_ANTENNACELL CORE_TIEHIGH CORE_TIELOW}} {
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
}
puts "== area"
puts "cells $cells"
puts [format "cell_area_um2 %.1f" $area]

set die [$block getDieArea]
puts "== die"
puts [format "width_um %.2f" [expr {double([$die dx]) / $micron}]]
puts [format "height_um %.2f" [expr {double([$die dy]) / $micron}]]

puts "== clock"
puts "period_ns [get_property [get_clocks clk] period]"

puts "== end"

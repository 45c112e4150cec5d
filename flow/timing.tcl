# ============================================================================
# timing.tcl  routed timing of rx_logic at one corner
# ============================================================================
# Environment: RX_LIBS, RX_ODB, RX_SPEF, RX_SDC, RX_APPLIED_SDC.

foreach library $::env(RX_LIBS) {
  read_liberty $library
}
read_db $::env(RX_ODB)

set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
read_spef $::env(RX_SPEF)

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# The derates are read back from this file, as the timer holds them. Cell
# counts leave out fillers, decaps and taps.

write_sdc -no_timestamp $::env(RX_APPLIED_SDC)

puts "=== units"
report_units
# Outputs that drive nothing, such as the unused sum of an adder cell, have
# no parasitics and are counted apart.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded {}
set dangling 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set driver [get_pins -quiet $name]
  if {$driver eq ""} {
    set driver [get_ports -quiet $name]
  }
  set loads 0
  set net [get_nets -quiet -of_objects $driver]
  if {$net ne ""} {
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  if {$driver eq "" || $loads > 0} {
    lappend loaded $name
  } else {
    incr dangling
  }
}

puts "=== annotation"
puts "unannotated loaded drivers [llength $loaded]"
puts "unannotated dangling drivers $dangling"
foreach name $loaded {
  puts "unannotated $name"
}
puts "=== setup"
report_checks -path_delay max -group_path_count 1 -format end
puts "=== hold"
report_checks -path_delay min -group_path_count 1 -format end
puts "=== design"
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
    continue
  }
  incr cells
  set area [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  set cell_area [expr {$cell_area + $area}]
}
set core [$block getCoreArea]
puts "cells $cells"
puts "cell_area_um2 $cell_area"
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
puts "=== worst setup path"
report_checks -path_delay max -fields {slew cap fanout}
puts "=== worst hold path"
report_checks -path_delay min -fields {slew cap fanout}
puts "=== end"

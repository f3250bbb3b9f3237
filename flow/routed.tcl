# Routing checks on the final database

read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# detailed-route rules, checked again after fill
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no DRC markers category"
}
puts "drc_violations [$category getMarkerCount]"

puts "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"

# signal nets with two or more terminals and no wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"

set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells $cells"

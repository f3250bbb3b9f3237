# Routed controller at one Liberty corner, in OpenSTA

set results $::env(RESULTS_DIR)
foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_verilog $results/6_final.v
link_design hake_ctrl
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if {![check_setup -verbose]} {
  error "timing setup is incomplete"
}

# CTS leaves dummy loads on the tree whose outputs drive nothing, so those
# are the only drivers that may lack parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> driver]} {
    set pin [get_pins -quiet $driver]
    if {$pin eq ""} {
      error "port $driver has no parasitics"
    }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
      error "driver $driver has loads but no parasitics"
    }
  }
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no timed path"
  }
}
puts "setup_slack_ns $setup"
puts "hold_slack_ns $hold"
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "sta: $name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# routed design at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# parasitics
# a driver with no net (the tie cell's unused output) has nothing to annotate, while any
# other unannotated driver means that the extraction does not cover the design
set annotation $results/annotation_$corner.txt
report_parasitic_annotation -report_unannotated > $annotation
set stream [open $annotation]
set lines [split [read $stream] "\n"]
close $stream
set section ""
set missing 0
foreach line $lines {
  if { [regexp {^Found ([0-9]+) unannotated drivers} $line -> count] } {
    set section full
  } elseif { [regexp {^Found ([0-9]+) partially unannotated drivers} $line -> count] } {
    set section partial
    if { $count != 0 } {
      error "sta: $count drivers are partially annotated at $corner"
    }
  } elseif { $section == "full" && [string trim $line] != "" } {
    set pin [get_pins -quiet [string trim $line]]
    if { $pin == "" } {
      error "sta: unannotated driver [string trim $line] not found"
    }
    # an unconnected pin's net comes back as the null handle NULL
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" && $net != "NULL" } {
      puts "unannotated driver [string trim $line]"
      incr missing
    }
  }
}
if { $section != "partial" } {
  error "sta: no annotation summary at $corner"
}
if { $missing != 0 } {
  error "sta: $missing connected drivers have no parasitics at $corner"
}

# paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# slack
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "sta: no constrained path at $corner (worst slack $slack)"
  }
}

# electrical checks
# the violation counts crash this OpenROAD build unless report_check_types has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

puts "figure corner $corner"
puts [format "figure setup_slack_ns %.4f" $setup]
puts [format "figure hold_slack_ns %.4f" $hold]
puts "figure max_slew_violations $slew"
puts "figure max_capacitance_violations $capacitance"
puts "figure max_fanout_violations $fanout"
puts "figure end 1"

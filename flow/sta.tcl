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

# slack by clock
# find_timing_paths falls back to every group when it is given an unknown one, so each clock's
# group is looked up first and each path's capturing clock is checked
set clocks {}
foreach clock [all_clocks] {
  lappend clocks [get_property $clock full_name]
}
set clock_slacks {}
foreach clock [lsort $clocks] {
  if { ![sta::is_path_group_name $clock] } {
    error "sta: no path group for clock $clock at $corner"
  }
  foreach {name delay} {setup max hold min} {
    set ends [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
    if { [llength $ends] != 1 } {
      error "sta: no $name path captured by $clock at $corner"
    }
    set end [lindex $ends 0]
    set captured [get_property [get_property $end endpoint_clock] full_name]
    if { $captured != $clock } {
      error "sta: the worst $name path of group $clock is captured by $captured"
    }
    lappend clock_slacks ${name}_slack_${clock}_ns [get_property $end slack]
  }
}

# endpoints that no check covers
set unconstrained_report $results/unconstrained_$corner.txt
check_setup -verbose -unconstrained_endpoints > $unconstrained_report
set stream [open $unconstrained_report]
set report [read $stream]
close $stream
set unconstrained 0
if { [string trim $report] != "" } {
  if { ![regexp {There (?:are|is) ([0-9]+) unconstrained endpoints?} $report -> unconstrained] } {
    error "sta: cannot read $unconstrained_report"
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
foreach {name slack} $clock_slacks {
  puts [format "figure %s %.4f" $name $slack]
}
puts "figure unconstrained_endpoints $unconstrained"
puts "figure max_slew_violations $slew"
puts "figure max_capacitance_violations $capacitance"
puts "figure max_fanout_violations $fanout"
puts "figure end 1"

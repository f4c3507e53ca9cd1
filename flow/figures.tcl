# The slacks are this session's, not the flow's metrics: the committed SDC read again against the
# built tree, both Liberty corners loaded together, and the flow's own extraction (6_final.spef)
# on each of them.

proc read_text {path} {
  if {![file readable $path]} {
    error "$path was not written"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Both library corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

# Final layout and its extraction
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# A load set after the SPEF is timed wrongly until the SPEF is read again
read_spef $::env(RESULTS_DIR)/6_final.spef

# The flow repaired under the same derates
set flow_sdc [read_text $::env(RESULTS_DIR)/6_final.sdc]
foreach {side derate} {early 0.95 late 1.05} {
  if {![regexp -line "^set_timing_derate .*-$side .*[string map {. \\.} $derate]" $flow_sdc]} {
    error "6_final.sdc has no $side derate of $derate"
  }
}

# Paths
if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained paths"
}
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -format full_clock_expanded \
      -fields {slew cap input_pins} -digits 3
  }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Worst slacks
proc worst {side} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no timed path for the $side check"
  }
  return $slack
}
set setup [worst max]
set hold [worst min]

# Routing violations: the router's last count, then antennas on the final layout
set drc_listed [regexp -all -line {^\s*violation type:} [read_text $::env(REPORTS_DIR)/5_route_drc.rpt]]
set route_metrics [read_text $::env(LOG_DIR)/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $route_metrics -> router_violations]} {
  error "5_2_route.json has no count of routing violations"
}
if {$router_violations != $drc_listed} {
  error "the router counted $router_violations violations and listed $drc_listed"
}
set antennas [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]
if {![string is integer -strict $antennas]} {
  error "check_antennas returned '$antennas'"
}
puts "routing: $router_violations from the router, $antennas antenna"

# Figures
set figures [open $::env(FIGURES_FILE) w]
puts $figures [format "setup_slack_ns = %.4f" $setup]
puts $figures [format "hold_slack_ns = %.4f" $hold]
puts $figures "violations = [expr {$router_violations + $antennas}]"
close $figures

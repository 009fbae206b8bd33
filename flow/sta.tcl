# Times the synthesised larix_top at the slow Liberty corner, before floorplan

source [file join [file dirname [info script]] session.tcl]
need_environment {LARIX_LIBERTY LARIX_ODB LARIX_SDC LARIX_REPORT}
load_design

# No tree yet, so the clocks stay ideal and the port budgets count from their edges. The
# SDC's own derates apply as in the flow.
set ::clock_tree_built 0
read_sdc $::env(LARIX_SDC)

# The reset reaches hundreds of register pins straight from its port until the flow buffers it
# after placement, so its recovery and removal checks are left to the flow bench.
set sta_recovery_removal_checks_enabled 0

# A path that no clock reaches has no slack to report
set unclean [string trim [quiet_text {check_setup -verbose}]]
if {$unclean ne ""} { error "check_setup is not clean:\n$unclean" }

# worst path, for the log
report_checks -path_delay max -fields {slew cap fanout} -digits 4

# No wires and ideal clocks, so this is an early figure and no stand-in for the routed slack
set setup [sta::worst_slack_cmd max]

# lanes into the mux4 window
set lane_paths [find_timing_paths -path_delay max -to [get_ports {lanes[*]}] -group_path_count 1]
if {[llength $lane_paths] == 0} { error "no timed path reaches the lanes" }
set lane_setup [sta::time_ui_sta [get_property [lindex $lane_paths 0] slack]]

# OpenSTA gives a huge slack where nothing is timed, which must not pass
foreach slack [list $setup $lane_setup] {
  if {abs($slack) > 1e-6} { error "no timed path (slack $slack s)" }
}

proc in_ns {seconds} { format %.4f [expr {$seconds * 1e9}] }

# The report appears only whole, so a session that stops early leaves none
set report [open $::env(LARIX_REPORT).part w]
puts $report "setup_slack_ns = [in_ns $setup]"
puts $report "lane_setup_slack_ns = [in_ns $lane_setup]"
puts $report "cells = [llength [[ord::get_db_block] getInsts]]"
foreach clock {clk c90} {
  puts $report "period_${clock}_ns = [in_ns [sta::time_ui_sta [get_property [get_clocks $clock] period]]]"
}
close $report
file rename -force $::env(LARIX_REPORT).part $::env(LARIX_REPORT)

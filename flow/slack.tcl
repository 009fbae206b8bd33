# Times the routed larix_top at one Liberty corner, with the flow's extracted parasitics

source [file join [file dirname [info script]] session.tcl]
need_environment {LARIX_LIBERTY LARIX_ODB LARIX_SPEF LARIX_SDC LARIX_REPORT}
load_design

# The tree is built, so the port budgets follow its mean arrival
set ::clock_tree_built 1
read_sdc $::env(LARIX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LARIX_SPEF)

# Every driver that reaches a load must carry the extracted parasitics. Unused inputs, tie
# cells and the tree's dummy loads drive nothing, and the SPEF has no net for them.
set unannotated 0
foreach line [split [quiet_text {report_parasitic_annotation -report_unannotated}] "\n"] {
  if {![regexp {^ (\S+)$} $line -> driver]} continue
  if {[set pin [get_pins -quiet $driver]] ne ""} {
    set net [get_nets -quiet -of_objects $pin]
  } elseif {[get_ports -quiet $driver] ne ""} {
    set net [get_nets -quiet $driver]
  } else {
    error "unannotated driver $driver is neither a pin nor a port"
  }
  if {$net in {"" NULL}} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads]} { incr unannotated }
}

# A path that no clock reaches has no slack to report
set unclean [string trim [quiet_text {check_setup -verbose}]]
if {$unclean ne ""} { error "check_setup is not clean:\n$unclean" }

# figures in ns and um2
proc in_ns {seconds} { format %.4f [expr {$seconds * 1e9}] }

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]

# OpenSTA gives a huge slack where nothing is timed, which must not pass
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e-6} { error "no timed path at this corner (slack $slack s)" }
}

# cells without fill, decaps and taps
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} { incr cells }
}
set core [[ord::get_db_block] getCoreArea]
set micron [[ord::get_db_block] getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

# The report appears only whole, so a session that stops early leaves none
set report [open $::env(LARIX_REPORT).part w]
puts $report "setup_slack_ns = [in_ns $setup]"
puts $report "hold_slack_ns = [in_ns $hold]"
puts $report "unannotated_nets = $unannotated"
puts $report "cells = $cells"
puts $report "core_area_um2 = [format %.2f $core_area]"
foreach clock {clk c90} {
  puts $report "period_${clock}_ns = [in_ns [sta::time_ui_sta [get_property [get_clocks $clock] period]]]"
}
close $report
file rename -force $::env(LARIX_REPORT).part $::env(LARIX_REPORT)

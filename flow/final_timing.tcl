# ==============================================================================
# final_timing.tcl  routed timing, clocks and tree delays per corner
# ==============================================================================
# Runs at the end of the flow's final report, on the routed design with its
# extracted parasitics, the SDC's derates and propagated clocks.

set timing_report  $::env(REPORTS_DIR)/final_timing.rpt
set latency_report $::env(REPORTS_DIR)/clock_latency.rpt

proc report_heading { file text } {
  set channel [open $file a]
  puts $channel "== $text"
  close $channel
}

foreach report [list $timing_report $latency_report] {
  close [open $report w]
}

# Worst slack of each path group
foreach corner $::env(CORNERS) {
  report_heading $timing_report "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only >> $timing_report
  report_heading $timing_report "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only >> $timing_report
}

# Clocks as constrained
report_heading $timing_report "clocks"
report_clock_properties >> $timing_report

# Cells with a function, without fill, tap and decap cells
set physical_only [find_physical_only_masters]
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [[$instance getMaster] getName]
  if { [lsearch -exact $physical_only $master] < 0 && ![string match DECAP* $master] } {
    incr cells
  }
}
report_heading $timing_report "cells $cells"

# Serial clock trees
foreach clock {rx_clk2 tx_clk2} {
  foreach corner $::env(CORNERS) {
    report_heading $latency_report "latency $clock $corner"
    report_clock_latency -clocks $clock -scenes $corner >> $latency_report
  }
}

# ==============================================================================
# synth_clocks.tcl  clocks as constrained on the synthesised netlist
# ==============================================================================
# Runs after synthesis has loaded the netlist with the SDC, so that the bench
# can judge the clocks before placement. Generated clocks are listed with the
# periods that their sources and divisions give them.

set clock_report $::env(REPORTS_DIR)/synth_clocks.rpt
set channel [open $clock_report w]
puts $channel "== clocks"
close $channel
report_clock_properties >> $clock_report

# ==============================================================================================
# corner_slack.tcl: the final report's worst slack at each corner
# ==============================================================================================
# the stock report gives only the worst over all corners; run after the final extraction (the
# SPEF read), with the SDC's 5 % derate and clocks propagated
set corner_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_file w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $corner_file a]
    # a section "== CORNER CHECK": one row a path group (clk, sco, asynchronous)
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_file
  }
}

# corner_slack.tcl: the final report's worst slack at each corner alone (POST_FINAL_REPORT_TCL in
# flow/config.mk).  The stock report gives only the worst over all corners; flow/run.py reads this
# one.  Runs after the final extraction (the SPEF read), with the SDC's 5 % derate and clocks
# propagated.  For each corner of CORNERS, one section "== CORNER setup|hold", each holding
# OpenSTA's slack table: one row a path group (clk, sco, asynchronous: recovery and removal).
set corner_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_file w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $corner_file a]
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_file
  }
}

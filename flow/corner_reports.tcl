# Final setup and hold report at each corner

# The stock final report gives the worst slack over both corners together. This one
# writes the worst path ends of each corner alone, from the same extracted parasitics.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  report_checks -path_delay max -scenes $corner -format end -digits 4 > $report
  report_checks -path_delay min -scenes $corner -format end -digits 4 >> $report
}

# Final slack of each corner on its own, for the flow's figures
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  set handle [open $report w]
  puts $handle "corner $corner, routed, parasitics from 6_final.spef"
  puts $handle "\nsetup slack by path group"
  close $handle
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report

  set handle [open $report a]
  puts $handle "\nhold slack by path group"
  close $handle
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report

  set handle [open $report a]
  puts $handle "\nworst paths"
  close $handle
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $report
}

# Worst paths of each corner, appended to the final report
# report_metrics gives the worst over both corners only, and the flow's
# figures are read per corner from these sections.
# The final stage reads the constraints that the flow wrote, which do not
# keep the clear arcs that constraint.sdc turns on.
set ::sta_preset_clear_arcs_enabled 1
set filename $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_puts "\n=========================================================================="
    report_puts "finish report_checks -path_delay $delay -scenes $corner"
    report_puts "--------------------------------------------------------------------------"
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $filename
  }
}

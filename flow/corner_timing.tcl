# snorad_ctrl: the routed design's timing at each corner alone (POST_FINAL_REPORT_TCL of
# flow/config.mk). It runs in the flow's final step, on the parasitics that step read, with
# the SDC's 5 % derate, and writes REPORTS_DIR/6_timing_CORNER.rpt: the worst setup (max) and
# hold (min) paths of every path group at that corner; flow/flow.py reads the slacks.
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_timing_$corner.rpt
  set f [open $rpt w]
  puts $f "snorad_ctrl timing at corner $corner"
  close $f
  report_checks -corner $corner -path_delay max -group_path_count 3 \
    -format full_clock_expanded -digits 4 >> $rpt
  report_checks -corner $corner -path_delay min -group_path_count 3 \
    -format full_clock_expanded -digits 4 >> $rpt
}

# After the stock flow's final report (POST_FINAL_REPORT_TCL in flow/config.mk): the routed,
# filled design with the parasitics that the final step extracted (OpenRCX, the platform's
# rules) and the SDC as the flow carries it (derate included). Writes 6_corners.rpt in the
# reports folder: for each corner (slow, fast) the worst setup-type path (setup, recovery,
# output) and the worst hold-type path (hold, removal), each path group's worst path in full,
# for flow/flow.py to read, and 6_corners.sdc, the constraints as the session holds them.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "# nepilo_ctrl, routed: worst paths at each corner (flow/corners.tcl)"
close $f
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "==== corner $corner $check"
    close $f
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $rpt
  }
}
# the constraints as this session holds them (derates, clock groups), for flow/flow.py to check
write_sdc $::env(REPORTS_DIR)/6_corners.sdc
set f [open $rpt a]
puts $f "==== end"
close $f

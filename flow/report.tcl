# flow/report.tcl: ORFS's POST_FINAL_REPORT_TCL for lavssc_ctrl (flow/config.mk), run at the end of
# the stock final report on the routed layout. The stock report extracts once, with the platform's
# nominal rules; here each corner's parasitics are extracted again with the kit's OpenRCX rules for
# it (slow with max RC, fast with min RC), read for that corner alone, and the worst slack of each
# check at each corner is written to REPORTS_DIR/6_corners.rpt, one line each:
#   slack CORNER setup|hold NS ENDPOINT
# benches/flow.py reads that file; a corner or check without a path is an error here.
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set rc {slow max fast min}
foreach corner $::env(CORNERS) {
  if { ![dict exists $rc $corner] } { error "flow/report.tcl: no RC rules for corner $corner" }
  set rules $rules_dir/rules.openrcx.sky130A.[dict get $rc $corner].calibre
  log_cmd extract_parasitics -ext_model_file $rules
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
}
foreach corner $::env(CORNERS) {
  log_cmd read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}

set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $out "# lavssc_ctrl after routing: worst slack at each corner, its own RC (flow/report.tcl)"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } { error "flow/report.tcl: no $check path at corner $corner" }
    puts $out [format "slack %s %s %s %s" $corner $check \
      [sta::format_time [$path slack] 4] [get_full_name [[$path path] pin]]]
  }
}
close $out

# the worst paths themselves, for the record
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -fields {slew cap fanout} \
    -format full_clock_expanded >> $::env(REPORTS_DIR)/6_corners_paths.rpt
  report_checks -path_delay min -scenes $corner -fields {slew cap fanout} \
    -format full_clock_expanded >> $::env(REPORTS_DIR)/6_corners_paths.rpt
}

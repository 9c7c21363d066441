# worst slack at each corner, in the final session after extraction
check_setup -verbose

set figures [open $::env(REPORTS_DIR)/6_slack.txt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $figures "setup $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]"
  puts $figures "hold $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]"
}
close $figures

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format end > $::env(REPORTS_DIR)/6_paths_$corner.txt
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format end >> $::env(REPORTS_DIR)/6_paths_$corner.txt
  report_checks -path_delay max -scenes $corner >> $::env(REPORTS_DIR)/6_paths_$corner.txt
  report_checks -path_delay min -scenes $corner >> $::env(REPORTS_DIR)/6_paths_$corner.txt
}

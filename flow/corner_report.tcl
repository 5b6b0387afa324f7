# Worst slack of each path group at each library
# Runs at the end of the final report, on the routed design with its extracted parasitics.
set corner_file $::env(REPORTS_DIR)/6_finish_corners.rpt

# Record the units
sta::redirect_file_begin $corner_file
report_units
sta::redirect_file_end

# Report setup and hold one corner at a time
foreach corner $::env(CORNERS) {
  set handle [open $corner_file a]
  puts $handle "corner $corner"
  close $handle
  report_checks -path_delay max -corner $corner -group_path_count 1 -format end -digits 4 >> $corner_file
  report_checks -path_delay min -corner $corner -group_path_count 1 -format end -digits 4 >> $corner_file
}

# one corner's Liberty only
set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

if { ![check_setup -verbose] } {
  error "constraints incomplete at the $corner corner"
}

set report $::env(REPORTS_DIR)/7_slack_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  # with no path the timer returns a huge value instead of failing
  if { abs($slack) > 1e-6 } {
    error "no $name path at the $corner corner"
  }
  puts [format "corner %s %s_slack_ns %.4f" $corner $name [expr { $slack * 1e9 }]]
}

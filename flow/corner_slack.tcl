# one corner's Liberty only
set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics: the flow's own nominal extraction, or a new one with the corner's rule set
set rc $::env(SLACK_RC)
if { $rc eq "nominal" } {
  read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(SLACK_RC_RULES)
  set spef $::env(RESULTS_DIR)/7_slack_${corner}_$rc.spef
  write_spef $spef
  read_spef $spef
}

if { ![check_setup -verbose] } {
  error "constraints incomplete at the $corner corner"
}

set report $::env(REPORTS_DIR)/7_slack_${corner}_$rc.rpt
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
  puts [format "corner %s rc %s %s_slack_ns %.4f" $corner $rc $name [expr { $slack * 1e9 }]]
}

# CORNER
# One corner a session, so that no clock latency mixes the slow and fast corners.
set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# PARASITICS
extract_parasitics -ext_model_file $::env(RCX_RULES)
set_propagated_clock [all_clocks]

# REPORT
set report $::env(REPORTS_DIR)/7_slack_$corner.rpt
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# One corner of the routed sequencer: that corner's Liberty alone, the flow's extraction, our constraints
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set reports $::env(TIMING_REPORTS)
report_worst_slack -max -digits 4 > $reports/setup.rpt
report_worst_slack -min -digits 4 > $reports/hold.rpt

# worst paths, for reading only
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/hold_paths.rpt
check_setup -verbose > $reports/check_setup.rpt
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt

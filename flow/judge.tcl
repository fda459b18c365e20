# Timing of the routed sequencer at one corner

read_liberty $::env(JUDGE_LIBERTY)
read_db $::env(JUDGE_ODB)
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(JUDGE_SPEF)

# Report the worst path to each endpoint
set reports $::env(JUDGE_REPORTS)
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4 > $reports/hold.rpt
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt

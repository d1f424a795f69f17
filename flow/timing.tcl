# one corner loaded alone, as sign-off times it
read_liberty $::env(SIGSTEP_LIBERTY)
read_db $::env(SIGSTEP_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SIGSTEP_ROOT)/flow/sigstep_ctrl.sdc
read_spef $::env(SIGSTEP_RESULTS)/6_final.spef

report_parasitic_annotation
check_setup -verbose

set reports $::env(SIGSTEP_REPORTS)/timing_$::env(SIGSTEP_CORNER)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $reports.max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $reports.min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports.drv.rpt

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

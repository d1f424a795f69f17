# hold and setup repair on the propagated clocks
# The stock step would repair on ideal clocks here, because no tree was built, so the
# SDC is read again with the tree marked as built. Its path comes under a name of the
# project's own, because the flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
read_sdc $::env(SIGSTEP_SDC)
estimate_parasitics -placement
repair_timing_helper

source $::env(SIGSTEP_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose

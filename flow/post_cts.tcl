# Port budgets count from the mean arrival of the built tree, so the SDC is read again here
# before the timing repair that SKIP_CTS_REPAIR_TIMING holds back. SDC_FILE is unset by now.
set ::clock_tree_built 1
source $::env(LARIX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose

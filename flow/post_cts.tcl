# after the tree: port budgets against its mean arrival, then setup and hold repair
set ::clock_tree_built 1
source $::env(TRABROK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

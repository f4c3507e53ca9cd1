# Port budgets against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC's set_load is only seen once parasitics are estimated again
estimate_parasitics -placement

# Repair at both corners
repair_timing_helper
detailed_placement
check_placement -verbose

# Repair after the clock tree

# Reread the constraints against the built tree
set ::clock_tree_built 1
source $::env(LEYPHASE_SDC)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose

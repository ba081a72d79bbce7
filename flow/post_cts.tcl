# ht_sar_logic timing repair after the clock tree

# read the constraints again with the tree built, which adds the generated clocks
set ::clock_tree_built 1
source $::env(HT_SDC)
estimate_parasitics -placement

# repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose

# CONSTRAINTS ON THE BUILT TREE
# Port budgets count from the tree's mean arrival, so the SDC is read again
# before the timing repair that the clock tree step was told to skip.
set ::clock_tree_built 1
source $::env(HERON_SDC)

# TIMING REPAIR
repair_timing_helper

detailed_placement
check_placement -verbose

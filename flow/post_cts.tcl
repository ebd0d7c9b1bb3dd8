# timing repair on the built tree
# the SDC is read again, from a name of our own because SDC_FILE is unset by
# now, so that the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose

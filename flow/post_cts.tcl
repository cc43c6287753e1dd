# After the tree: port budgets against the tree's mean arrival (the SDC read
# again with the tree built), then setup and hold repair and legalisation.
# The repair stops after 300 moves: kd_echo_search's paths, about 3.5 ns late
# at the slow corner, are past what sizing and buffering can mend, and an
# unbounded repair on them ran over 12 minutes (doc/flow.md).
set ::clock_tree_built 1
source $::env(KD_SDC)
repair_timing_helper -max_iterations 300
detailed_placement

# After the tree: port budgets against the tree's mean arrival (the SDC read
# again with the tree built), slew and capacitance repair, then setup and hold
# repair and legalisation. The setup repair stops after 1000 iterations (a count,
# about three for each of the 300 endpoints that miss after placement); the hold
# repair that follows is not bounded.
set ::clock_tree_built 1
source $::env(KD_SDC)
# the tree's nets and the repair's new ones held to the slew and capacitance margins
repair_design_helper
repair_timing_helper -setup -max_iterations 1000
repair_timing_helper -hold
detailed_placement

# After the tree: port budgets against the tree's mean arrival (the SDC read
# again with the tree built), then setup and hold repair and legalisation.
# The setup repair stops after 100 iterations: kd_echo_search's paths, about
# 5 ns late at the slow corner after placement, are past what sizing and
# buffering can mend; 350 iterations took 9 minutes on two cores and moved the
# worst path from -5180 to -3930 ps, 100 of them took 3 minutes and moved it to
# about -4400 ps (the document "The logic's OpenROAD flow"). The hold repair that follows is not bounded.
set ::clock_tree_built 1
source $::env(KD_SDC)
# the tree's nets and the repair's new ones held to the slew and capacitance margins
repair_design_helper
repair_timing_helper -setup -max_iterations 100
repair_timing_helper -hold
detailed_placement

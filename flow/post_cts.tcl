# Timing repair on the built tree

# Read the SDC again, so that the port delays count from the tree's mean arrival. The delays
# from before the tree are removed first, because they were written with -add_delay and would stay.
set ::clock_tree_built 1
unset_input_delay [all_inputs -no_clocks]
unset_output_delay [all_outputs]
source $::env(DECIMATOR_SDC)

# Repair at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalise
source $::env(PRE_CTS_TCL)
detailed_placement
check_placement -verbose

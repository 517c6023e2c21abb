# port budgets count from the built tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(GIGDQ_SDC)
estimate_parasitics -placement
repair_timing_helper -max_iterations 600
detailed_placement
check_placement -verbose

# REPAIR AFTER THE CLOCK TREE
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

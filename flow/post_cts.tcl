# repair against the design's own constraints with the tree built; the flow has unset SDC_FILE by this step
set ::clock_tree_built 1
read_sdc $::env(LT_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose

# After the clock tree: read the SDC again with the tree built (propagated clocks), repair setup and
# hold at both corners, and legalise what the repair moved
set ::clock_tree_built 1
read_sdc $::env(PL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

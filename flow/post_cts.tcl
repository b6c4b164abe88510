# After the clock tree: the SDC read again, timing repaired, placement legalised
set ::clock_tree_built 1
read_sdc $::env(PL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

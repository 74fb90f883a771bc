# After the clock tree: read the constraints again with the tree built, repair setup and hold, legalise.
set ::clock_tree_built 1
read_sdc $::env(FSM_SDC)
repair_timing_helper
detailed_placement

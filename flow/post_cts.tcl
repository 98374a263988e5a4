# The constraints are read again with the tree built, so that timing repair sees propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(ERIPS_SDC)
repair_timing_helper
detailed_placement

# Timing is repaired here, on the built tree, because SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose

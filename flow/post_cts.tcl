source [file join [file dirname [info script]] padding.tcl]

# CONSTRAINTS ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(COQUILL_SDC)

# REPAIR
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# DESIGN AT ONE CORNER
# Only this corner's Liberty is loaded, and the routed parasitics come from
# the flow's own extraction, which has a single RC table for sky130hd.
read_liberty $::env(COQUILL_LIBERTY)
read_db $::env(COQUILL_RESULTS)/6_final.odb
read_spef $::env(COQUILL_RESULTS)/6_final.spef

# CONSTRAINTS ON THE BUILT TREE
# The SPEF is read again, because the SDC sets the loads after it.
set ::clock_tree_built 1
read_sdc $::env(COQUILL_SDC)
read_spef $::env(COQUILL_RESULTS)/6_final.spef

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pin} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pin} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
set figures [open $::env(COQUILL_FIGURES) w]
puts $figures "setup_slack_ns [worst_slack -max]"
puts $figures "hold_slack_ns [worst_slack -min]"
close $figures

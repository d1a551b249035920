read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# CHECKS
report_parasitic_annotation -report_unannotated
if {[check_setup -verbose]} {
  puts "check_setup clean"
} else {
  puts "check_setup failed"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# CHECKS
report_parasitic_annotation -report_unannotated
# The dummy clock loads have no net on their outputs, so their drivers have no parasitics.
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] == "output" && [get_nets -quiet -of_objects $pin] == "NULL"} {
    puts "unconnected output [get_full_name $pin]"
  }
}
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

# Paths under the max-delay bound of the asynchronous inputs are kept apart from the clocked ones.
set worst [dict create]
foreach end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  set kind [expr {[$end is_path_delay] ? "bound" : "clocked"}]
  set slack [$end slack]
  if {![dict exists $worst $kind] || $slack < [dict get $worst $kind]} {
    dict set worst $kind $slack
  }
}
dict for {kind slack} $worst {
  puts "$kind slack max [sta::format_time $slack 4]"
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

# DERATE
# The derate is read back from the worst path of each kind, timed with and
# without it, because the written SDC could lose it without an error.
proc endpoint_arrival { delay args } {
  set path_end [lindex [find_timing_paths -path_delay $delay -group_path_count 1 {*}$args] 0]
  set point [lindex [get_property $path_end points] end]
  return [list [get_property $path_end startpoint] [get_property $path_end endpoint] \
    [get_property $point arrival]]
}

lassign [endpoint_arrival max] late_from late_to late_derated
lassign [endpoint_arrival min] early_from early_to early_derated
unset_timing_derate
set late_plain [lindex [endpoint_arrival max -from $late_from -to $late_to] 2]
set early_plain [lindex [endpoint_arrival min -from $early_from -to $early_to] 2]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== derate"
puts "late [get_full_name $late_to] $late_derated $late_plain"
puts "early [get_full_name $early_to] $early_derated $early_plain"

# SETUP AND HOLD
puts "== setup"
report_checks -path_delay max -group_path_count 20 -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 20 -digits 4
puts "== end"

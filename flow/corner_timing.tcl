# one corner's Liberty alone, on the routed design and the flow's extraction
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set corner $::env(FLOW_CORNER)
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "sta $corner setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "sta $corner hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# p leaves falling-edge registers, so its delay counts from the falling edge
set half_period [expr {[get_property [get_clocks ref_clk] period] / 2.0}]
set word_path [lindex [find_timing_paths -to [get_ports {p[*]}] -path_delay max] 0]
set word_delay [expr {[sta::time_sta_ui [$word_path data_arrival_time]] - $half_period}]
report_checks -to [get_ports {p[*]}] -path_delay max -format full_clock_expanded
puts "sta $corner p_delay [format %.4f $word_delay]"
puts "sta $corner done"

# DESIGN AND PARASITICS
# The SDC is read before the SPEF, because a load set after the SPEF is timed wrongly.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# PATHS
if {![check_setup -verbose]} { error "unclocked or unconstrained timing" }
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# SLACKS
puts [format "setup_slack %.3f" [sta::worst_slack -max]]
puts [format "hold_slack %.3f" [sta::worst_slack -min]]

# CLOCK TO OUTPUT
# The latest arrival at each output bit, counted from the clock edge at the clk pin that
# launches it, with the derate and the clock tree in.
set half_period [expr {[get_property [get_clocks clk] period] / 2.0}]
foreach port [all_outputs] {
    foreach edge {rise fall} offset [list 0.0 $half_period] {
        foreach path [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay max] {
            set delay [expr {[sta::time_sta_ui [$path data_arrival_time]] - $offset}]
            puts [format "clock_to_output %s %s %.3f" [get_full_name $port] $edge $delay]
        }
    }
}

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

# Derated slack of the routed cs_ctrl at one corner

read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# Apply the sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and the endpoints left untimed
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"

# tisel_ctrl timing at one corner

# Load the routed block
read_liberty $::env(TISEL_LIBERTY)
read_verilog $::env(TISEL_NETLIST)
link_design tisel_ctrl
set ::clock_tree_built 1
set ::tisel_one_corner 1
source $::env(TISEL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TISEL_SPEF)

# Derate cells and wires by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and any unclocked register
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Print the worst slacks for the bench
puts [format "tisel_setup_slack_ns %.4f" [worst_slack -max]]
puts [format "tisel_hold_slack_ns %.4f" [worst_slack -min]]

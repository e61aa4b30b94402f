# tisel_ctrl power from a gate-level run

# Load the routed block at one corner
read_liberty $::env(TISEL_LIBERTY)
read_verilog $::env(TISEL_NETLIST)
link_design tisel_ctrl
set ::clock_tree_built 1
set ::tisel_one_corner 1
source $::env(TISEL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TISEL_SPEF)

# Take every net's activity from the replayed run
read_vcd -scope $::env(TISEL_SCOPE) $::env(TISEL_VCD)
report_activity_annotation
report_power -digits 6

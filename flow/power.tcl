# tisel_ctrl power from a gate-level run

# Load the routed block at one corner
read_liberty $::env(TISEL_LIBERTY)
read_verilog $::env(TISEL_NETLIST)
link_design tisel_ctrl
read_spef $::env(TISEL_SPEF)

# Define a virtual clock only. OpenSTA takes a clock network's activity from
# the clock's period and not from the VCD, so with the real clocks every TSPC
# buffer drew the same power, as if both VCOs ran at the 2 ns limit.
create_clock -name virtual -period 10.0

# Take every net's activity from the replayed run
read_vcd -scope $::env(TISEL_SCOPE) $::env(TISEL_VCD)
report_activity_annotation
report_power -digits 6

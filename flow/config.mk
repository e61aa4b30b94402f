# tisel_ctrl on the stock flow

export DESIGN_NAME = tisel_ctrl
export DESIGN_NICKNAME = tisel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TISEL_ROOT)/flow/tisel_ctrl_clock_gate.sv $(TISEL_ROOT)/rtl/tisel_ctrl.sv
export SDC_FILE = $(TISEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# Keep a free site beside every cell. The router's pin access works out each row of abutting
# cells as one group, which took about 110 CPU s in global and again in detailed routing,
# against 25 s with the gap.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Corners that the flow repairs, as the sign-off times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Repair after the tree is built, with the clock latencies it gives
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TISEL_ROOT)/flow/post_cts.tcl
export TISEL_SDC = $(TISEL_ROOT)/flow/constraint.sdc

# Routing
export MAKE_TRACKS = $(TISEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TISEL_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree buffers
# The default tree was built of sg13g2_buf_16, and its 100 MHz part took 0.35 mW of the logic's
# 1.16 mW in adc_wake at typical; with these it takes about 0.1 mW.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

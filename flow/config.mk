export DESIGN_NAME = lansi_ctrl
export DESIGN_NICKNAME = lansi_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LANSI_ROOT)/rtl/lansi_ctrl.sv
export SDC_FILE = $(LANSI_ROOT)/flow/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# timed and repaired with the slow and fast libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder's own repair is skipped. The timing repair runs after it from
# post_cts.tcl, which reads the constraints again with the clocks propagated. The flow
# has unset SDC_FILE by then, so the path is passed as LANSI_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LANSI_ROOT)/flow/post_cts.tcl
export LANSI_SDC = $(SDC_FILE)

# tracks on the cells' grid
export MAKE_TRACKS = $(LANSI_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LANSI_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack and power after the final report
export POST_FINAL_REPORT_TCL = $(LANSI_ROOT)/flow/corners.tcl

export DESIGN_NAME = verta_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/verta_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty allows a fanout of 8, clock pins included, so the tree clusters at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack at each corner, read by benches/flow.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

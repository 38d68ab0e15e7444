# pa_ctrl on the stock flow
export DESIGN_NAME = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/pa_ctrl.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)constraint.sdc)
export PA_CTRL_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep pins on the north and south edges
# On the east and west edges a Metal3 pin can land beside the via stack where a Metal1 rail
# meets the ring, which leaves a spacing violation that detailed routing clears only slowly.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the SDC sourced again, because the flow has unset SDC_FILE by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(abspath $(FLOW_DIR)post_cts.tcl)

# Tracks on the cells' grid
export MAKE_TRACKS = $(abspath $(FLOW_DIR)make_tracks.tcl)
export FASTROUTE_TCL = $(abspath $(FLOW_DIR)fastroute.tcl)

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

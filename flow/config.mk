# snorad_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2), run by flow/flow.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=... finish
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = snorad_ctrl
export DESIGN_NICKNAME = snorad_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog through yosys's slang front end
export VERILOG_FILES      = $(ROOT_DIR)/rtl/snorad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The stock flow repairs one corner unless given both: the kit's slow (1.08 V, 125 C) and
# fast (1.32 V, -40 C) Liberty, repaired and reported together
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns above zero at both corners, a margin for the difference between
# the flow's repair and its final extraction
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 200 cells; 35 % utilisation inside the platform's 17.5 um ring margin
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so at most 8 sinks a cluster
# and a buffer every 100 um from the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a 0.3 layer adjustment (routing in a third of the time)
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: no decap cells in the rows
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Each corner's routed timing, written by the final step
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_timing.tcl

# dashcolumn_logic on sky130_fd_sc_hd through the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dashcolumn_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/dashcolumn_logic.sdc

# Timing corners
# ss at 1.60 V and 100 C is slower, and ff at 1.95 V and -40 C faster, than any point of
# the logic supply range (1.71 to 1.89 V) and of 0 to 70 C, so the two bound it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# 40 % gives a die of about 200 um a side, whose edges hold the 413 pins with room to
# spare. At 60 % the detailed router stalled on 61 violations, and 30 % routed no faster.
export CORE_UTILIZATION = 40

# Tie cell spacing
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# cal_sar on sky130hd with the stock OpenROAD flow
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/cal_sar.sdc

# The flow takes the clock period from the SDC's text and would read "$period" from ours,
# so synthesis gets it here (in ps).
export ABC_CLOCK_PERIOD_IN_PS = 3906250

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Port delays are set against the built clock tree, so timing repair after the tree runs
# in our own hook, once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export CAL_SAR_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# The tie cell next to some neighbours breaks npc.2, so it is padded before each legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/tie_padding.tcl

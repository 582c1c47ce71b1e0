COIFA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COIFA_ROOT := $(abspath $(COIFA_FLOW)/..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = coifa_ctrl
export DESIGN_NICKNAME = coifa_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(COIFA_ROOT)/rtl/coifa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COIFA_FLOW)/coifa_ctrl.sdc

# the flow repairs every corner it is given, so both extremes are listed
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired past zero, so that the slack timed afterwards at each corner alone stays positive
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100

# ------------------------------------------------------------------------------
# config.mk   stock-flow settings of the sinc3 decimator on sky130hd
# ------------------------------------------------------------------------------

DECIMATOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECIMATOR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME       = sinc3_decimator
export DESIGN_NICKNAME   = sinc3_decimator
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(abspath $(DECIMATOR_FLOW)/../rtl/sinc3_decimator.sv)
export SDC_FILE          = $(DECIMATOR_FLOW)/constraint.sdc

# The flow repairs one corner unless it is given both. A hold margin of 0.1 ns
# left 60 ps at the fast corner under the 5 % derate, so 0.2 ns is asked for.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(DECIMATOR_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(DECIMATOR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.20

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60

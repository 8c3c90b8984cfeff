PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = radix_converter
export DESIGN_NICKNAME = radix
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/radix_converter.sv
export SYNTH_HDL_FRONTEND = slang
# Booth multipliers in place of the stock Kogge-Stone carry map, whose adder trees for the cubic
# term's products kept ABC busy for over ten minutes without an end.
export SYNTH_OPERATIONS_ARGS = -booth
export SDC_FILE = $(PROJECT_ROOT)/flow/radix/constraint.sdc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

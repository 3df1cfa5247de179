# cal_fsm flow configuration

export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Sources and constraints
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal_fsm.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Map for area, because the block runs at 1 MHz on a sub-microamp budget.
# The period is given here in ps, because the flow would otherwise take the SDC's 1000 (ns) as ps.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Time and repair at the slow and fast corners that sign-off uses by default for sky130hd
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5.06 5.44 74.98 73.44
export PLACE_DENSITY = 0.5

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# ORFS configuration of the Lerix controller on sky130hd

LERIX_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LERIX_ROOT := $(patsubst %/,%,$(dir $(LERIX_FLOW_DIR)))
LERIX_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lerix_ctrl
export DESIGN_NICKNAME = lerix_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LERIX_ROOT)/rtl/lerix_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LERIX_FLOW_DIR)/constraint.sdc

# Timing corners
# ff_n40C_1v95 is the faster of the two 1.95 V views (dfrtp_1 clock to Q 0.176 ns, against
# 0.188 ns at 100 C), so it is taken for hold. At 1.60 V the cold view is also the slower one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LERIX_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LERIX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Synthesis
# ORFS takes ABC's target from the SDC's -period, which is in ns, while abc -D wants ps.
export ABC_CLOCK_PERIOD_IN_PS = 96150

# Floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 10 10 120 120

# Routing
export OR_SEED = 7

# Slack and power of each corner
export POST_FINAL_REPORT_TCL = $(LERIX_FLOW_DIR)/corner_metrics.tcl

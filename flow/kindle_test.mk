# Test controller on sky130hd

export DESIGN_NAME = kindle_test
export DESIGN_NICKNAME = kindle_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kindle_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/kindle_test.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair both library corners of the tester supply, 1.60 V slow and 1.95 V fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

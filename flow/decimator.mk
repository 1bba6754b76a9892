# Decimator on sky130hd, for the stock flow

export DESIGN_NAME = decimator
export PLATFORM = sky130hd
export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SDC_FILE = $(DECIMATOR_ROOT)/flow/decimator.sdc

# Slow and fast corners that bound 1.62 to 1.98 V and -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# Write each corner's worst slack after the final report
export POST_FINAL_REPORT_TCL = $(DECIMATOR_ROOT)/flow/corner_slacks.tcl

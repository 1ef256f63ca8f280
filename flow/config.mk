export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2700

# corners
# The ss view at 1.60 V and -40 C is slower than the macro's ss_cold (1.71 V, -20 C), since at this
# supply the cells are slower cold than hot. The ff view at 1.95 V and -40 C is faster than ff_hot.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# the CTS step unsets SDC_FILE, so its repair reads the constraints under a name of their own
export SEQUENCER_SDC = $(SDC_FILE)

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

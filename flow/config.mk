# moolo_seq through the stock ORFS flow on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = moolo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/moolo_seq.sv
export SDC_FILE = $(FLOW_DIR)/moolo_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the RTL's state encoding, because its decode of every state to OFF is what the reset test proves.
export SYNTH_ARGS = -nofsm

# Both libraries are the cold ones. At 1.60 V the cells are about 10 % slower at -40 C than at 100 C
# (temperature inversion), and at 1.95 V the cold library is still the faster one, so these two bound the macro's range.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The SDC is read again after the tree, and SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# ORFS configuration of the trim logic, run by logic/flow.sh (DESIGN_CONFIG is this file)
LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/trim_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# repair at both ends of vccd (1.62 to 1.98 V) and -40 to 125 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30

# conb_1 beside some cells breaks npc.2: pad it before each legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_DIR)/pad.tcl
export PRE_DETAIL_PLACE_TCL = $(LOGIC_DIR)/pad.tcl
export PRE_CTS_TCL = $(LOGIC_DIR)/pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_DIR)/pad.tcl

export DESIGN_NAME = pucdsm_ctrl
export PLATFORM = sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_FOLDER := $(abspath $(FLOW_FOLDER)/..)

export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/pucdsm_ctrl.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Give synthesis the period in picoseconds, since the flow's own guess reads the SDC's text.
export ABC_CLOCK_PERIOD_IN_PS = 390625

export CORE_UTILIZATION = 40

# corners
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing in post_cts.tcl instead, after the SDC is read again, since the port budgets
# count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
# The flow unsets SDC_FILE before the hook runs, so the hook finds the SDC under this name.
export PUCDSM_SDC = $(SDC_FILE)

# threads
export NUM_CORES ?= 2

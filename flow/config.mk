# Tuning controller in the stock sky130hd flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tune_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tune_controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through the flow's slang front end
# Without -noabc, Yosys maps the timer's adders to slow ripple chains on sky130hd.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Slow and fast corners
# The kit's libraries stop at 1.60 V and 1.95 V, so the slow corner sits 20 mV below the
# specification's 1.62 V and the fast one 30 mV below its 1.98 V. At 1.60 V the cells are
# slower cold than hot, and at 1.95 V faster cold than hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Port budgets follow the clock tree, so timing repair at that step runs from a hook
export SKIP_CTS_REPAIR_TIMING = 1
export CONTROLLER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Slack at each corner, with and without the derate
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Router without its own pin access
# Pin access takes about two minutes on one core. The global route step leaves its result in
# the database and the router reuses it, while still checking every route it draws.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

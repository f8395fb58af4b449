export DESIGN_NAME = dll_controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

CONTROLLER_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(CONTROLLER_HOME)/../../rtl/dll_controller.sv)
export SDC_FILE = $(CONTROLLER_HOME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1920

# corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN = 0.05

# repair after global routing cost 25 s of cpu here and left less setup slack
# at the slow corner than the routed result without it
export SKIP_INCREMENTAL_REPAIR = 1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CONTROLLER_HOME)/tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_HOME)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the port budgets count from the built tree, so timing is repaired after the
# constraints are read again (SDC_FILE is erased before this stage)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_HOME)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

# decap cells before detailed routing leave violations
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

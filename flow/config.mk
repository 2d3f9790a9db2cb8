export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pll_logic.sv calibration.sv lock_detect.sv sync_bit.sv)
export SYNTH_HDL_FRONTEND = slang

# the platform reads the period from a literal in the SDC, which takes it from a variable,
# so the FDIVL period is given here
export ABC_CLOCK_PERIOD_IN_PS = 5000

# the flow unsets SDC_FILE before the clock tree hook, so the hook reads it under its own name
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC_FILE = $(SDC_FILE)

# liberty from the kit, slow and fast corners repaired together
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# the core ring's via stacks reach Metal1 at every rail on the left and right edges, where a
# Metal3 pin beside one held a spacing violation through a dozen router iterations
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# two free sites beside every cell: abutted cells made pin access take minutes and
# left the router hundreds more violations to clear
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# clock tree, liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

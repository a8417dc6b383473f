# rx_ctrl on ASAP7

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl

# Design and constraints
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/rx_ctrl*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_ctrl.sdc

# Low-threshold cells, because the LMS update path (the word's sign products, the
# accumulator, its step compare and the request count) is about 1.6 ns of regular-threshold
# logic at the slow corner against the 1.33 ns word clock
export ASAP7_USE_VT = LVT

# Leave the adders to ABC. Mapped to full-adder cells first, the LMS's chained sums become
# ripple chains that ABC cannot restructure, twice as slow.
export ADDER_MAP_FILE =

# Synthesis at the slow corner, repair against slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement. One site of padding either side of every cell leaves room to
# reach the pins on M2, where the detailed router's violations arise: pin access fell from
# about 3 CPU minutes to 25 s, and the flow from 44 to 36 CPU minutes on the same load. The
# padding needs the lower utilisation.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Signals on M2 to M5, with M6 and above left to the power grid and the slice. The detailed
# router, most of the flow's time, also runs faster with fewer layers.
export MAX_ROUTING_LAYER = M5

# Timing repair after the tree is built, on the constraints read again with propagated
# clocks. SDC_FILE is unset by then, so the hooks read the constraints from RX_CTRL_SDC.
# Margins are in ps, the Liberty's unit.
export SKIP_CTS_REPAIR_TIMING = 1
export RX_CTRL_SDC = $(FLOW_DIR)/rx_ctrl.sdc
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1

# The final report's drop analysis is not judged here
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Leyphase logic on sky130hd

LEYPHASE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LEYPHASE_ROOT := $(patsubst %/,%,$(dir $(LEYPHASE_FLOW)))
LEYPHASE_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = leyphase_logic
export DESIGN_NICKNAME = leyphase
export PLATFORM        = sky130hd

# Sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(LEYPHASE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(LEYPHASE_FLOW)/constraint.sdc
export LEYPHASE_SDC       = $(SDC_FILE)

# Map for the pcnt period, the tightest clock
export ABC_CLOCK_PERIOD_IN_PS = 3650

# Leave adders to ABC
# Mapped to the kit's half adder cells, the pcnt counters' increment became a ripple carry that missed
# 3.65 ns at the slow corner by 0.27 ns after the tree.
export ADDER_MAP_FILE :=

# Repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LEYPHASE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LEYPHASE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Repair after the tree against budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LEYPHASE_FLOW)/post_cts.tcl

# Floorplan
# The padding below counts in the placement density, so the target density rises with it.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Space the cells for pin access
# Every pin is on li1 and is reached through a met1 pad on the middle tracks of the row. Abutted cells
# put their pads side by side there, and most first-pass met1 shorts were between such pads.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Derate met1 in global routing
export FASTROUTE_TCL = $(LEYPHASE_FLOW)/fastroute.tcl

# Reuse the access points of global routing
# Pin access costs one to three CPU minutes a run, and the stock flow ran it at global routing, at
# detailed routing and at each antenna rerun. The antenna loop moves to a hook that finds them again.
export DETAILED_ROUTE_ARGS          = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(LEYPHASE_FLOW)/post_route.tcl

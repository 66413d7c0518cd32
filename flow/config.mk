# phase_register through the ORFS flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = phase_register
export PLATFORM = ihp-sg13g2

# sources and constraints
export VERILOG_FILES = $(FLOW_DIR)/../rtl/phase_register.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow unsets SDC_FILE before CTS, so post_cts.tcl finds the constraints under this name.
export REGISTER_SDC = $(FLOW_DIR)/constraint.sdc

# corners repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The budgets count from the mean arrival at the registers, which trails the strobe pin by the
# tree's latency (0.12 ns fast, 0.29 ns slow). The hold margin covers it, so phase also holds
# when it changes together with the strobe at the pins.
export HOLD_SLACK_MARGIN = 0.25

# floorplan
# The power ring needs a core of 100 um and 20 um around it, so the die is mostly empty. The
# core lies on the site grid (0.48 by 3.78 um), because the floorplan would shrink it to snap.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# route and finish
# Fill cells only, because decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
export NUM_CORES ?= 2
export TMPDIR = /tmp

# Band calibration logic, ORFS configuration

# flow/run.sh runs the flow on a copy of this folder under build/flow and names the
# project's root in BAND_CAL_ROOT.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export BAND_CAL_ROOT ?= $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME = band_cal
export DESIGN_NICKNAME = band_cal
export PLATFORM = ihp-sg13g2

# Sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BAND_CAL_ROOT)/rtl/band_cal.sv
export SDC_FILE = $(FLOW_SRC)/constraint.sdc

# ABC's target period
# The platform reads the period out of the SDC, which names it by a variable, so it is
# set here. ABC maps against the typical Liberty, so the target lies well below div_clk's
# 2.2 ns. 1.8 ns gave the same netlist.
export ABC_CLOCK_PERIOD_IN_PS = 1200

# Corners
# The flow repairs the slow and fast Liberty corners at once.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
# Repair without new buffers on setup paths. With both corners in one session the
# repair chained five buffers into the count path and left it slower.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Fill without decap cells, as the sign-off tool's closing notes advise for this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Share of the machine
export NUM_CORES ?= 2

# nepilo_ctrl through the stock OpenROAD flow (ORFS, $FLOW_HOME) on ihp-sg13g2: the design's
# settings, read by ORFS as DESIGN_CONFIG. flow/flow.py runs it; its header says what it does.
NEPILO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NEPILO_ROOT := $(abspath $(NEPILO_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nepilo_ctrl
export DESIGN_NICKNAME = nepilo_ctrl
export PLATFORM = ihp-sg13g2

# Synthesis from the same rtl/*.sv as every other bench, through Yosys's built-in read_slang
# (the installed ORFS's SYNTH_HDL_FRONTEND = slang), top nepilo_ctrl with its default parameters.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(NEPILO_ROOT)/rtl/*.sv))
export SDC_FILE = $(NEPILO_FLOW)/nepilo_ctrl.sdc

# Liberty: the kit's sg13g2_stdcell views (not the platform's copies). Synthesis maps with the
# typical view; placement, the tree, repair and the final report time both corners at once.
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: a small square core at low utilisation (routing is then quick and clean); the
# platform's core margin holds its TopMetal power ring.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
# Tracks on the cells' grid (flow/make_tracks.tcl) and 30 % of each routing layer held back
# in global routing (flow/fastroute.tcl).
export MAKE_TRACKS = $(NEPILO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NEPILO_FLOW)/fastroute.tcl

# Clock tree: the Liberty's fanout limit of 8 holds on the tree too, so leaves in clusters of
# 8 at most, and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair with a hold margin of 0.25 ns over both corners (0.05 left the reset's removal
# check at the accumulator's product register -0.17 ns after routing: docs/failures/
# flow-hold-reset-removal.md); each repair works on the worst 10 % of
# the violating endpoints (the worst path always), to bound its time where paths can't be met.
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT = 10

# Filler cells without decap cells, placed by the stock fill step after detailed routing and
# its antenna repair (placed before routing, they left the repair no room for its diode:
# docs/failures/flow-prefill-antenna.md); metal density fill after that (the platform's fill
# rules).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# A fixed seed for the detailed router.
export OR_SEED = 1

# After the final report: each corner's worst paths and the constraints as held (flow/corners.tcl).
export POST_FINAL_REPORT_TCL = $(NEPILO_FLOW)/corners.tcl

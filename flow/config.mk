# sar_ctrl on ihp-sg13g2: design configuration of the stock OpenROAD flow (ORFS, $FLOW_HOME).
# Run by flow/run.py as make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>; outputs go to WORK_HOME.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

# The RTL is SystemVerilog: read by the slang front end built into Yosys.
export VERILOG_FILES      = $(PROJECT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_ctrl.sdc

# The kit's own Liberty (libs.ref), not the platform's older copy. Synthesis maps against the typical
# view, as rtl/rtl.mk does; placement, tree and routing repair against the slow (1.08 V, 125 C) and the
# fast (1.32 V, -40 C) corner together, so that setup is repaired at the one and hold at the other.
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# 181 cells from synthesis (39 flip-flops, 3350 um2), 255 once placed with the port buffers and the
# clock tree: a core at 40 % of synthesis area, placed at 60 % density; the platform's CORE_MARGIN
# (17.5 um) holds the power ring around it.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The flow repairs with both corners loaded in one session; flow/run.py judges hold with the fast
# Liberty alone. Hold is repaired to 0.1 ns beyond zero so that the one-corner figure stays positive
# (the half-cycle paths leave setup tens of ns).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of at most 8 sinks, and a buffer
# every 100 um on the way from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid (CoreSite 0.48 x 3.78 um, rows 9 x 0.42 um): Metal1 to
# Metal5 on 0.48 um in x and 0.42 um in y (flow/make_tracks.tcl), and 30 % of each routing layer
# held back in global routing (flow/fastroute.tcl).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells after detailed route: the kit's plain fillers only, without the platform's sg13g2_decap_4
# and _8 (the ihp-sg13g2 advice of `signoff help closing`). The flow's `make drc` (the kit's minimal
# KLayout deck) finds the same 15 markers either way on this block, all chip-level density rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

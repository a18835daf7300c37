# valset_seq: ORFS configuration, ihp-sg13g2
# Run through flow/run.py (make flow); every output lands under build/flow/.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJ_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = valset_seq
export DESIGN_NICKNAME = valset_seq
export PLATFORM        = ihp-sg13g2

# RTL through Yosys' built-in slang reader, as syn/valset_seq.tcl reads it
export VERILOG_FILES      = $(PROJ_DIR)/rtl/valset_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/valset_seq.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export SEQ_SDC            = $(FLOW_DIR)/valset_seq.sdc

# timing at the kit's slow and fast Liberty corners; the 5% derate (early and
# late, cells and nets) is set in the SDC, so every step and corner reads it
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan: about 750 um2 of cells in a 57.60 x 56.70 um core (15 rows). The stock grid's
# TopMetal strap pair (offset 13.6 um, 40 um across) needs 53.6 um each way. Core origin
# on the site and row grid (0.48 x 3.78 um); 17 um margins hold the TopMetal power ring.
export DIE_AREA  = 0 0 92.16 94.50
export CORE_AREA = 17.28 18.90 74.88 75.60
export PLACE_DENSITY = 0.60

# tracks on the cells' grid (0.48 in x, 0.42 in y, Metal1 to Metal5) and a routing
# layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# keep the kit cells that the RTL instantiates by name (clock gate, latches, fire
# gates, delay cell, enable buffers): no resizing, no buffer removal
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl

# fillers without decap cells, placed before detailed routing
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/fillers.tcl

# the routed design must still hold those kit cells; slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

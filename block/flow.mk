# ============================================================================
# flow.mk  --  ORFS settings shared by the core block and its twin
# ============================================================================

BLOCK_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PLAFA_ROOT := $(abspath $(BLOCK_DIR)/..)

# ----------------------------------------------------------------------------
# project cell views, overridable to point at a newer build
# ----------------------------------------------------------------------------

CELL_LEF_DIR ?= $(PLAFA_ROOT)/views/lef
CELL_GDS_DIR ?= $(PLAFA_ROOT)/build/gds
CELL_LIB_DIR ?= $(PLAFA_ROOT)/views
PLAFA_CELLS  ?= CGEN_X1 MUX2_TG_X1 XOR2_TG_X1

# ----------------------------------------------------------------------------
# design and platform
# ----------------------------------------------------------------------------

export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(BLOCK_DIR)/$(DESIGN_NAME).v
export SDC_FILE            = $(BLOCK_DIR)/core.sdc

# The netlist is already mapped, so Yosys is skipped and the file is copied to
# 1_2_yosys.v unchanged. Through synthesis ABC would remap the kit cells.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# The platform's pdn.tcl wants a core of 100 um or more with a 20 um margin
# for its ring, so the die is far larger than the 47 cells need. The core
# edges sit on the site and row grid so that nothing is snapped inwards.
export DIE_AREA            = 0 0 141 145
export CORE_AREA           = 20.16 22.68 120.48 124.74
export PLACE_DENSITY       = 0.65

# The SDC's driving cell and load stand in for port buffers, so the placed
# block holds the netlist's own cells and nothing else on its ports.
export DONT_BUFFER_PORTS   = 1

# Tie repair skips do-not-touch loads, so it would split the twin's ties but
# not the core block's. Both keep the netlist's two tie cells.
export SKIP_REPAIR_TIE_FANOUT = 1

# The platform's own make_tracks.tcl has the Metal1 and Metal2 pitches exchanged.
export MAKE_TRACKS         = $(PLAFA_ROOT)/tech/make_tracks.tcl

export PRE_FLOORPLAN_TCL   = $(BLOCK_DIR)/pre_floorplan.tcl
export DONT_TOUCH_MASTERS ?= $(PLAFA_CELLS)

# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------

# runs after the final report, with the extracted SPEF loaded
export POST_FINAL_REPORT_TCL = $(BLOCK_DIR)/final_paths.tcl

# ----------------------------------------------------------------------------
# fill and run settings
# ----------------------------------------------------------------------------

# Plain fill only, because the kit's decap cells break M1.b.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED             = 42
export NUM_CORES          ?= 4

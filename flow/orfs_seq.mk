# ==============================================================================
# orfs_seq.mk  ORFS design configuration of the sequencer
# ==============================================================================

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = nailna_seq
export DESIGN_NICKNAME = nailna_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/nailna_seq.sv
export SDC_FILE           = $(FLOW_SOURCES)/nailna_seq.sdc
export NAILNA_SDC         = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The clock gate and the enable buffer keep their own modules through
# synthesis, so the gate maps to one cell and the buffer is not merged away.
# slang names them after their instances, so the hook matches them by pattern.
export SYNTH_CANONICALIZE_TCL = $(FLOW_SOURCES)/orfs_keep.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The platform's ring needs the 17.5 um margin around the core, and its top
# metal straps (75.6 um pitch, 13.6 um offset) need a core about 54 um wide.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.35

export MAKE_TRACKS = $(FLOW_SOURCES)/orfs_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(FLOW_SOURCES)/orfs_fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

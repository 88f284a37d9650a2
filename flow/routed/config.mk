# ==============================================================================
# config.mk  crest_vote_bus on the ihp-sg13g2 platform
# ==============================================================================

ROUTED_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CREST_ROOT := $(abspath $(ROUTED_DIR)/../..)
CREST_BUILD ?= $(CREST_ROOT)/build

export DESIGN_NAME     = crest_vote_bus
export DESIGN_NICKNAME = crest_vote_bus
export PLATFORM        = ihp-sg13g2

# Netlist from synth.tcl, with the drive module added
export VERILOG_FILES       = $(ROUTED_DIR)src/crest_vote_bus.v $(ROUTED_DIR)src/crest_vote_bus_drive.v
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/crest_vote_bus.v $(ROUTED_DIR)src/crest_vote_bus_drive.v
export SDC_FILE            = $(ROUTED_DIR)constraint.sdc

# Library cells
export ADDITIONAL_LEFS      = $(wildcard $(CREST_BUILD)/lef/crt_*.lef)
export ADDITIONAL_GDS       = $(wildcard $(CREST_BUILD)/gds/crt_*.gds)
export ADDITIONAL_TYP_LIBS  = $(CREST_BUILD)/lib/crest_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CREST_BUILD)/lib/crest_slow_1p08V_125C.lib

# Metal2 and Metal4 tracks on the site pitch
export MAKE_TRACKS = $(ROUTED_DIR)make_tracks.tcl

# dont_touch marks
export POST_SYNTH_TCL = $(ROUTED_DIR)keep_bus.tcl
export POST_PDN_TCL   = $(ROUTED_DIR)keep_cells.tcl

# Floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.80

# Decap cells break rule M1.b, so only fill cells close the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1

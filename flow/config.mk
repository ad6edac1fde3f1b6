export PROCESS = ihp-sg13g2

# LIBRARY
# The platform folder is build/flow/platform, so the library is read from the build folder two levels up.
export THRESH_BUILD ?= $(abspath $(PLATFORM_DIR)/../..)
THRESH_CELLS = $(sort $(basename $(notdir $(filter-out %/ThreshSite.lef,$(wildcard $(THRESH_BUILD)/lef/*.lef)))))

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
# The site LEF goes in as SC_LEF, so it is read before the cells.
export SC_LEF = $(THRESH_BUILD)/lef/ThreshSite.lef
export ADDITIONAL_LEFS += $(foreach cell,$(THRESH_CELLS),$(THRESH_BUILD)/lef/$(cell).lef)
export GDS_FILES = $(foreach cell,$(THRESH_CELLS),$(THRESH_BUILD)/gds/$(cell).gds)
export TYP_LIB_FILES = $(THRESH_BUILD)/lib/ember_thresh_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(THRESH_BUILD)/lib/ember_thresh_ss_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# CELLS
export DONT_USE_CELLS += TAP FILL1
export FILL_CELLS = FILL1
export TAP_CELL_NAME = TAP
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export ABC_DRIVER_CELL = BUF_X2
export ABC_LOAD_IN_FF = 6.0

# There is no tie cell yet, so no tie fanout can be repaired.
export SKIP_REPAIR_TIE_FANOUT = 1

# There is no antenna diode, and the LEF carries no antenna areas.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN
export PLACE_SITE = ThreshSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
# A margin of 6.72 um holds the ring and keeps the core corner on the site and on both track grids.
export CORE_MARGIN ?= 6.72
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# PLACE
export PLACE_DENSITY ?= 0.60

# ROUTE
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# EXTRACTION AND FINAL
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

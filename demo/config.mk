DEMO_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = ncl_demo
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(abspath $(DEMO_DIR)/../build/flow/platform)

# NETLIST
# The structural netlist is read as it is, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(DEMO_DIR)/rtl/ncl_demo.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(DEMO_DIR)/ncl_demo.sdc

# FLOORPLAN
# Five rows of 40 sites. The core corner sits on the site, the Metal1 tracks (0.42 um) and the Metal2 tracks
# (0.48 um), and the 6.72 um margin holds the ring.
export DIE_AREA = 0 0 32.64 30.24
export CORE_AREA = 6.72 6.72 25.92 23.52
export PLACE_DENSITY = 0.55

# NO RESIZING
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# SEEDS
export OR_SEED = 1

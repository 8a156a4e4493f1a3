MESORING := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
VIEWS := $(MESORING)/build/views

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(MESORING)/flow/virtual_clock.sdc

# OWN VIEWS BESIDE THE KIT'S
export ADDITIONAL_LEFS = $(VIEWS)/lef/mesoring_sites.lef $(filter-out %/mesoring_sites.lef,$(wildcard $(VIEWS)/lef/*.lef))
export ADDITIONAL_GDS = $(wildcard $(MESORING)/build/gds/*.gds)

# NO KIT CELL ON A MESOSITE ROW
export DONT_USE_CELLS = sg13g2_*
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = fill

# FLOORPLAN ON THE TRACK GRID: x in sites of 0.48 um, y in Metal1 tracks of 0.42 um
export DIE_AREA = 0 0 49.92 40.32
export CORE_AREA = 4.80 5.04 45.12 35.28
export MAKE_TRACKS = $(MESORING)/flow/make_tracks.tcl
export PDN_TCL = $(MESORING)/flow/pdn.tcl
export PRE_FLOORPLAN_TCL = $(MESORING)/flow/dont_touch.tcl
export PLACE_DENSITY = 0.50
export SKIP_CTS_REPAIR_TIMING = 1

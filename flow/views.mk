MESORING := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
VIEWS := $(MESORING)/build/views

export PLATFORM = ihp-sg13g2

# OWN VIEWS BESIDE THE KIT'S
export ADDITIONAL_LEFS = $(VIEWS)/lef/mesoring_sites.lef $(filter-out %/mesoring_sites.lef,$(wildcard $(VIEWS)/lef/*.lef))
export ADDITIONAL_GDS = $(wildcard $(MESORING)/build/gds/*.gds)

# TRACKS ON THE CELLS' GRID: x in sites of 0.48 um, y in Metal1 tracks of 0.42 um
export MAKE_TRACKS = $(MESORING)/flow/make_tracks.tcl

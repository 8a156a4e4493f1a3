DRIVES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(DRIVES)/../mesosite.mk

export DESIGN_NAME = drives

# STRUCTURAL NETLIST OF OWN CELLS, NO SYNTHESIS
export SYNTH_NETLIST_FILES = $(DRIVES)/drives.v

# THE CENTRAL LIBRARY HOLDS THE FILL
export ADDITIONAL_TYP_LIBS = $(VIEWS)/lib/mesoring_typ_1p20V_27C.lib $(VIEWS)/lib/mesoring_drives_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(VIEWS)/lib/mesoring_slow_1p08V_125C.lib $(VIEWS)/lib/mesoring_drives_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(VIEWS)/lib/mesoring_fast_1p32V_m40C.lib $(VIEWS)/lib/mesoring_drives_fast_1p32V_m40C.lib

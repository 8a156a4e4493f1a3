SAMPLER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(SAMPLER)/../mesosite.mk

export DESIGN_NAME = sampler

# STRUCTURAL NETLIST OF OWN CELLS, NO SYNTHESIS
export SYNTH_NETLIST_FILES = $(SAMPLER)/sampler.v

export ADDITIONAL_TYP_LIBS = $(VIEWS)/lib/mesoring_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(VIEWS)/lib/mesoring_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(VIEWS)/lib/mesoring_fast_1p32V_m40C.lib

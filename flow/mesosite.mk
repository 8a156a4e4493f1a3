include $(dir $(lastword $(MAKEFILE_LIST)))views.mk

export SDC_FILE = $(MESORING)/flow/virtual_clock.sdc

# NO KIT CELL ON A MESOSITE ROW
export DONT_USE_CELLS = sg13g2_*
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = fill

# FLOORPLAN ON THE TRACK GRID
export DIE_AREA = 0 0 49.92 40.32
export CORE_AREA = 4.80 5.04 45.12 35.28
export PDN_TCL = $(MESORING)/flow/pdn.tcl
export PRE_FLOORPLAN_TCL = $(MESORING)/flow/dont_touch.tcl
export PLACE_DENSITY = 0.50
export SKIP_CTS_REPAIR_TIMING = 1

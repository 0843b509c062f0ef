# col_logic through the stock flow
ALTCOLSD_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(ALTCOLSD_FLOW)/common.mk

export DESIGN_NAME = col_logic
export VERILOG_FILES = $(ALTCOLSD_FLOW)/../rtl/col_logic.sv
export SDC_FILE = $(ALTCOLSD_FLOW)/col_logic.sdc
export ALTCOLSD_SDC = $(SDC_FILE)

# one column's pitch: 20 um wide; a row (2.72 um) of margin top and bottom for the pins, two sites each side
COL_WIDTH ?= 20
COL_HEIGHT ?= 280
export DIE_AREA = 0 0 $(COL_WIDTH) $(COL_HEIGHT)
export CORE_AREA = 0.92 2.72 $(shell awk "BEGIN { print $(COL_WIDTH) - 0.92, $(COL_HEIGHT) - 2.72 }")
# the platform's met4 stripes don't fit 20 um (pdn_column.tcl)
export PDN_TCL = $(ALTCOLSD_FLOW)/pdn_column.tcl
# pins on the top and bottom edges only, one track apart where needed
export IO_CONSTRAINTS = $(ALTCOLSD_FLOW)/col_logic_io.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# coef_gen through the stock flow
ALTCOLSD_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(ALTCOLSD_FLOW)/common.mk

export DESIGN_NAME = coef_gen
export VERILOG_FILES = $(ALTCOLSD_FLOW)/../rtl/coef_gen.sv
export SDC_FILE = $(ALTCOLSD_FLOW)/coef_gen.sdc
export ALTCOLSD_SDC = $(SDC_FILE)

# one block a chip, at the array's edge: its die is free
export CORE_UTILIZATION = 40

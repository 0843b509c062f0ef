# The logic through the stock OpenROAD flow
# From the project's root: make -f flow/Makefile flow (both blocks routed into build/flow/) or figures.
SHELL := /bin/bash
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ALTCOLSD_FLOW := $(ROOT)/flow
include $(ALTCOLSD_FLOW)/common.mk

NUM_CORES ?= 3
OUT := build/flow
DESIGNS := col_logic coef_gen
# the figures are read at the flow's two corners and at the slow view's hot end
STA_CORNERS := slow slow_hot fast
LIB_slow = $(SLOW_LIB_FILES)
LIB_slow_hot = $(SLOW_HOT_LIB_FILES)
LIB_fast = $(FAST_LIB_FILES)

.PHONY: flow figures check-env
flow: $(DESIGNS:%=$(OUT)/%.done)

check-env:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME names no OpenROAD-flow-scripts" >&2; exit 1; }

# one block from RTL to the routed, extracted layout; the flow's log and CPU time beside it
$(OUT)/%.done: rtl/%.sv flow/%.mk flow/%.sdc flow/common.mk flow/post_cts.tcl flow/pdn_column.tcl \
  flow/col_logic_io.tcl | check-env
	rm -rf $(OUT)/$* $@ && mkdir -p $(OUT)/$*
	cd $(OUT)/$* && TMPDIR=/tmp /usr/bin/time -o cpu_time.txt -f 'user %U s, system %S s, elapsed %e s' \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/flow/$*.mk WORK_HOME=. \
	  NUM_CORES=$(NUM_CORES) >flow.log 2>&1 || { tail -n 20 flow.log >&2; \
	  echo "error: the flow of $* failed ($(OUT)/$*/flow.log)" >&2; exit 1; }
	touch $@

# OpenROAD's report of one routed block at one corner (flow/figures.tcl)
define sta_rule
$(OUT)/%/sta_$(1).rpt: $(OUT)/%.done flow/figures.tcl flow/%.sdc
	FIG_LIB=$$(LIB_$(1)) FIG_RESULTS=$(OUT)/$$*/results/sky130hd/$$*/base FIG_SDC=flow/$$*.sdc \
	  openroad -exit -no_init -threads 1 flow/figures.tcl >$$@.log 2>&1 || { tail -n 20 $$@.log >&2; exit 1; }
	mv $$@.log $$@
endef
$(foreach c,$(STA_CORNERS),$(eval $(call sta_rule,$(c))))

# the figures as 'name = number' lines; a missing or unreadable report fails
figures: $(foreach d,$(DESIGNS),$(STA_CORNERS:%=$(OUT)/$(d)/sta_%.rpt))
	python3 flow/figures.py $(foreach d,$(DESIGNS),--block $(d) $(OUT)/$(d)/reports/sky130hd/$(d)/base/5_route_drc.rpt \
	  $(foreach c,$(STA_CORNERS),$(c)=$(OUT)/$(d)/sta_$(c).rpt))

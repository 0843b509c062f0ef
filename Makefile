# altcolsd build. `make` netlists every leaf cell from its xschem schematic and builds the logic.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

build/netlist $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# ---- logic: the Icarus image that the transistor benches run through d_cosim
RTL := rtl/coef_gen.sv rtl/col_logic.sv rtl/altcolsd_logic.sv
all: logic
.PHONY: logic
logic: build/logic/altcolsd_logic.vvp

build/logic/altcolsd_logic.vvp: $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s altcolsd_logic -o $@ $(RTL)

# ---- logic benches in Icarus
.PHONY: logic-test dec-reset
build/logic/tb_frame.vvp: tests/logic/tb_frame.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tb_frame -o $@ $^

build/logic/tb_reset.vvp: tests/logic/tb_reset.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tb_reset -o $@ $^

# frame rules of the logic (design review R9, second review case 3): self-checking, fails on a miss
logic-test: build/logic/tb_frame.vvp
	vvp -n $<

# the reset test that the row dec_reset judges: prints unknown_outputs = N
dec-reset: build/logic/tb_reset.vvp
	set -o pipefail; vvp -n $< | grep -v '\$$finish'

# ---- tests: the project's own measurement code and the logic benches (the README's test command)
.PHONY: test
test: all logic-test
	python3 -m unittest discover -s tests -p 'test_*.py' -v

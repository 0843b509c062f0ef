# altcolsd build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean
# `make` netlists every leaf cell from its xschem schematic, builds the logic and draws the integrator core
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
.PHONY: logic-test dec-reset dec-bench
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

# the decimator around the modulator model, every word against the bench's own sum (row dec_bench): prints
# failures = N, exits non-zero when the bench does not reach its end
build/logic/tb_dec.vvp: tests/logic/tb_dec.sv model/modulator_model.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tb_dec -o $@ $^

dec-bench: build/logic/tb_dec.vvp
	set -o pipefail; vvp -n $< | grep -v '\$$finish'

# design review R8: 64 DC levels across the span through the model (typical parameters, without and with the
# typical corner's noise) and the decimator, each word's error against its ideal: build/sweep64/sweep64.csv and
# summary.txt; sweep-fine runs 4096 levels at (i + 1/2) / 4096 of the span into build/sweep4096/
.PHONY: sweep64 sweep-fine
build/logic/tb_sweep.vvp: tests/logic/tb_sweep.sv model/modulator_model.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tb_sweep -o $@ $^

SWEEP64_DIR ?= build/sweep64
sweep64: build/logic/tb_sweep.vvp
	mkdir -p $(SWEEP64_DIR)
	set -o pipefail; vvp -n $< +csv=$(SWEEP64_DIR)/sweep64.csv | grep -v '\$$finish' | tee $(SWEEP64_DIR)/summary.txt

sweep-fine: build/logic/tb_sweep.vvp
	mkdir -p build/sweep4096
	set -o pipefail; vvp -n $< +levels=4096 +offset=0.5 +csv=build/sweep4096/sweep4096.csv | grep -v '\$$finish' \
	  | tee build/sweep4096/summary.txt

# design review U9: the model's OTA offset at half weight with its sign turned (tb_model with OFFSET_TEST: three more
# models on the same clock; the bench stops with $$fatal if the weight is not half or the sign not turned)
.PHONY: model-offset
build/logic/tb_model_offset.vvp: model/modulator_model.sv model/tb_model.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tb_model -Ptb_model.DC=1 -Ptb_model.OFFSET_TEST=1 -o $@ $^

model-offset: build/logic/tb_model_offset.vvp
	set -o pipefail; cd build/logic && vvp -n tb_model_offset.vvp | grep -v '\$$finish' > model_offset.log; \
	  cat model_offset.log; grep -q '^offset_weight_errors = 0$$' model_offset.log

# ---- tests: the project's own measurement code and the logic benches (the README's test command)
.PHONY: test
test: all logic-test model-offset
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# ---- runs through the sign-off command's simulator (one bench at one corner; logs in build/runs/)
SIM := signoff sim
.PHONY: rows column r3 ron noise noise-known draws design-runs plots crossings mismatch refload
# the main job: the whole column on transistors converting three rows at typical, each word beside its ideal
rows: all
	$(SIM) signoff/altcolsd.toml rows --corner tt --out build/runs/rows -j 1

column: all
	$(SIM) signoff/altcolsd.toml column --corner tt --out build/runs/column -j 1

# design review R3: OTA gain, output CM error and headroom at full swing over 20 fixed-seed mismatch samples (tt)
r3: all
	$(SIM) signoff/altcolsd.toml headroom --corner tt --samples 20 --out build/runs/r3 -j 1

# design review T10: the whole column converts two levels in 8 fixed-seed mismatch samples at ss_cold and ff_hot
# (each sample's offset and the error of the difference of its two words, kept in Recorded runs of the make targets)
mismatch: all
	$(SIM) benches/design.toml mismatch --corner ss_cold,ff_hot --samples 8 --out build/runs/mismatch -j 5

# design review T3: each block's shortest bench at the crossings of the locked corners (benches/design.toml)
CROSSINGS := x_ss_rclow_hot,x_ss_rclow_cold,x_ff_rchigh_cold,x_ff_rchigh_cold_lv,x_ff_hot_lv,x_ss_cold_trough,x_ss_hot_trough
crossings: all
	for b in headroom stb settle startup cmp phases ron; do \
	  $(SIM) benches/design.toml $$b --corner $(CROSSINGS) --out build/runs/crossings/$$b -j 4 || exit 1; done

# design review R4: R_on of the VIN switch against VIN at ss_cold
ron: all
	$(SIM) benches/design.toml ron --corner ss_cold --out build/runs/ron -j 1

# design review T1: the noise bench's referral on a case with a hand-computed answer (a noiseless
# amplifier, a resistor's 4kTR as its input noise); fails when a figure is more than 3% off
noise-known: all
	$(SIM) benches/design.toml noise_known --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/runs/noise_known -j 1

# design review U8: one column at the far end of a shared reference line with 999 columns as a switched load,
# the word's ideal at the reference buffer, over the line's resistance and the buffer's (benches/refload.sp, at tt)
refload: all
	$(SIM) benches/design.toml refload --corner tt --at r_line=0.01,30,100,200,300 --out build/runs/refload/line -j 4
	$(SIM) benches/design.toml refload --corner tt --at r_out=30,100 --out build/runs/refload/buffer -j 2

# design review T1: input-referred noise per sample (the OTA's term and kT/Cs) at every corner, for the model
noise: all
	$(SIM) benches/design.toml noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/runs/noise -j 1

# design review T10: the mismatch spread of one device drawn as m=8, as 8 fingers and as 8 instances
draws: all
	$(SIM) benches/design.toml draws --corner tt --samples 40 --out build/runs/draws -j 1

# the block benches that no row judges, at the extremes
design-runs: all
	$(SIM) benches/design.toml cmp --corner ss_cold,ss_hot,ff_cold --out build/runs/cmp -j 3
	$(SIM) benches/design.toml phases --corner tt,ss_cold,ff_cold --out build/runs/phases -j 3
	$(SIM) benches/design.toml bias_pd --corner tt,ff_hot --out build/runs/bias_pd -j 2

# the datasheet's plots (needs matplotlib): integrator outputs and BIT, and the three rows' words
plots: all
	$(SIM) benches/design.toml waves --corner tt --out build/runs/waves -j 1
	cd tools && python3 plots.py waves ../build/runs/waves/spec/waves/tt/waves.dat ../doc/waves.png
	test -f build/runs/rows/spec/rows/tt/rows.dat || $(MAKE) rows
	cd tools && python3 plots.py rows ../build/runs/rows/spec/rows/tt/rows.dat ../doc/rows.png

# ---- the datasheet's curves (doc/plots.md): tools/datasheet_plots.py draws each from a run under build/runs/plots/,
# made here at tt when it is missing or older than what it simulates. Drawing needs matplotlib: PLOT_PYTHON names a
# python that has it (make datasheet-plots PLOT_PYTHON=/path/to/venv/bin/python); the runs need only numpy
PLOT_PYTHON ?= python3
PR := build/runs/plots
DS := tools/datasheet_plots.py
RUN_DEPS := $(NETLISTS) build/layout/integrator.gds build/logic/altcolsd_logic.vvp $(wildcard spice/*.spice) \
  $(wildcard benches/inc/*.inc)
DATASHEET_PNG := doc/sndr_level.png doc/spectrum.png doc/settle.png doc/loop_gain.png doc/word_error.png doc/power.png
.PHONY: datasheet-plots
datasheet-plots: $(DATASHEET_PNG)

# the model bench (block runs at tt, the integrator extracted, then the model's -3 dBFS sine): its log holds model_*
$(PR)/model/spec/model/tt/command.log: benches/modelbench.py benches/ota_dc.sp benches/settle.sp benches/noise.sp \
  benches/psrr.sp benches/cmp.sp model/modulator_model.sv model/tb_model.sv $(RUN_DEPS)
	$(SIM) signoff/altcolsd.toml model --corner tt --out $(PR)/model -j 1 || { rm -f $@; exit 1; }
	test -f $@

# the model at 18 levels from -80 to 0 dBFS with the parameters of that log, two at a time
$(PR)/sndr_level/sndr_level.csv: $(PR)/model/spec/model/tt/command.log $(DS) tools/sndr.py
	python3 $(DS) sndr-sweep $< $(PR)/sndr_level -j 2

$(PR)/settle/spec/settle/tt/settle.dat: benches/settle.sp $(RUN_DEPS)
	$(SIM) signoff/altcolsd.toml settle --corner tt --out $(PR)/settle -j 1 || { rm -f $@; exit 1; }
	test -f $@

$(PR)/stb/spec/stb/tt/stb/stb.dat: benches/stb.sp benches/blockbench.py tools/probe.py $(RUN_DEPS)
	$(SIM) signoff/altcolsd.toml stb --corner tt --out $(PR)/stb -j 1 || { rm -f $@; exit 1; }
	test -f $@

$(PR)/wake/spec/wake/tt/power.dat: benches/wake.sp $(RUN_DEPS)
	$(SIM) signoff/altcolsd.toml wake --corner tt --out $(PR)/wake -j 1 || { rm -f $@; exit 1; }
	test -f $@

# the same run as make sweep64, in the plots' folder
$(PR)/sweep64/sweep64.csv: build/logic/tb_sweep.vvp
	$(MAKE) --no-print-directory sweep64 SWEEP64_DIR=$(PR)/sweep64

doc/sndr_level.png: $(PR)/sndr_level/sndr_level.csv $(PR)/model/spec/model/tt/command.log $(DS)
	$(PLOT_PYTHON) $(DS) sndr-level $< $(PR)/model/spec/model/tt/command.log $@

doc/spectrum.png: $(PR)/model/spec/model/tt/command.log $(DS)
	$(PLOT_PYTHON) $(DS) spectrum $(PR)/model/spec/model/tt/sine_ripple/bits.txt $< $@

doc/settle.png: $(PR)/settle/spec/settle/tt/settle.dat $(DS)
	$(PLOT_PYTHON) $(DS) settle $< $(PR)/settle/spec/settle/tt/run.log $@

doc/loop_gain.png: $(PR)/stb/spec/stb/tt/stb/stb.dat $(DS)
	$(PLOT_PYTHON) $(DS) loop $< $(PR)/stb/spec/stb/tt/stb/run.log $@

doc/word_error.png: $(PR)/sweep64/sweep64.csv $(DS)
	$(PLOT_PYTHON) $(DS) word-error $< $@

doc/power.png: $(PR)/wake/spec/wake/tt/power.dat $(DS)
	$(PLOT_PYTHON) $(DS) power $< $(PR)/wake/spec/wake/tt/run.log $@
# ---- the logic through the stock OpenROAD flow (flow/Makefile): col_logic and coef_gen routed into build/flow/
.PHONY: flow flow-figures
flow:
	$(MAKE) --no-print-directory -f flow/Makefile flow

# the flow bench's figures (signoff/altcolsd.toml, bench flow): slack, route violations and areas
flow-figures:
	$(MAKE) --no-print-directory -f flow/Makefile figures

# ---- the drawn core: layout/integrator.tcl through Magic with the kit's magicrc writes build/layout/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout png
all: layout
layout: build/layout/integrator.gds

build/layout/integrator.gds: layout/integrator.tcl
	mkdir -p build/layout
	set -o pipefail; LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl \
	  </dev/null 2>&1 | tee build/layout/magic.log | grep -E '^(CORE|MAGIC_DRC)'
	@grep -q '^MAGIC_DRC 0$$' build/layout/magic.log || { echo "error: Magic DRC errors in the layout"; rm -f $@; exit 1; }

# a picture of the drawn core for the documents
png: doc/integrator_layout.png

doc/integrator_layout.png: build/layout/integrator.gds tools/layout_png.py
	$(or $(PYTHON_EXE),python3) tools/layout_png.py $< $@

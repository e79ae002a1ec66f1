# LAWN build
SHELL := bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all tables decoder logic flow layout layout_png crossings vref_sweep test signoff check clean

all: decoder layout

tables:
	$(PYTHON) -m lawn.tables --out build/tables --jobs $(JOBS)

# each block's shortest bench at the two crossings of transistors against passives, outside CI
crossings: all
	$(PYTHON) -m lawn.crossings --out build/crossings --jobs $(JOBS)

# reference loop at ss_cold with vref 50 mV either side of 0.600 V, outside CI
vref_sweep: all
	signoff sim signoff/lawn.toml stability --corner ss_cold --at vref_volts=0.55,0.6,0.65

decoder: build/decoder/lawn_decoder.spice

# decoder RTL and the model in Icarus; prints failures and unknown_bits
logic:
	$(PYTHON) -m lawn.logic --out build/logic

# decoder through the stock OpenROAD flow, two threads; prints route violations and slack at both corners
flow: decoder
	$(PYTHON) -m lawn.flow --out build/flow

# the drawn core; prints the static drop between unit sources on vssa
layout: build/layout/lawn_core.gds

build/layout/lawn_core.gds: layout/lawn_core.py
	$(PYTHON) -m layout.lawn_core $@

# picture of the core for the docs, committed; KLayout's Python renders it
layout_png: doc/lawn_core.png

doc/lawn_core.png: build/layout/lawn_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

build/decoder/lawn_decoder.spice: rtl/lawn_decoder.sv flow/synth.ys lawn/netlist.py
	mkdir -p build/decoder
	cp $(LIBERTY) build/decoder/cells.lib
	TMPDIR=/tmp yosys -q -s flow/synth.ys -l build/decoder/synth.log
	$(PYTHON) -m lawn.netlist build/decoder/lawn_decoder.json $@

test: all
	$(PYTHON) -m pytest -q tests

# Every configuration whole; only SIGNOFF PASS is signed off, OPEN lists what signoff/pending holds.
# The configurations run side by side, the later ones on two cores each: lawn_core's three switching
# runs then go beside lawn, rather than waiting for the whole of lawn or crowding its first half
# three at once. The first prints as it goes, the others once it ends.
signoff: all
	@set -- $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); first=$$1; shift; pids=""; \
	for config in "$$@"; do \
	  signoff run -j 2 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run $$first 2>&1 | tee build/$$(basename $$first .toml).signoff.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in "$$@"; do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build

.PHONY: datasheet trim_sweep model_sweep

# datasheet from a whole signoff run's build folder; LABEL names the run (commit, clean clone or not, date)
# LABEL reaches the recipes through the environment, so quotes or backticks in it are never run by the shell
SIGNOFF_BUILD ?= build/signoff
LABEL ?=
export LABEL
datasheet:
	$(PYTHON) -m lawn.datasheet $(SIGNOFF_BUILD) --label "$$LABEL"

# full scale at all 32 trim codes at tt on a signoff run's trim netlist, outside CI; writes doc/trim_sweep.txt
trim_sweep:
	$(PYTHON) -m lawn.trim_sweep $(SIGNOFF_BUILD)/lawn/spec/trim/tt --label "$$LABEL"

# model SFDR at eight tone frequencies with the model bench's parameters at tt, outside CI; writes doc/model_sfdr.txt
model_sweep:
	$(PYTHON) -m lawn.model_sweep $(SIGNOFF_BUILD)/lawn/spec/model/tt --label "$$LABEL"

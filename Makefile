PYTHON ?= python3
YOSYS ?= yosys

all: ctrl loops

ctrl: build/ossiq_ctrl.spice

build/ossiq_ctrl.json: rtl/ossiq_ctrl.sv tools/ctrl_synth.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl_synth.log -c tools/ctrl_synth.tcl

build/ossiq_ctrl.spice: build/ossiq_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py build/ossiq_ctrl.json $@

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ossiq.toml
	signoff run signoff/ossiq_crossings.toml

unit: all
	$(PYTHON) -m pytest -q tests

loops: build/ossiq_core_loops.spice

build/ossiq_core_loops.spice: tools/loops_core.py spice/ossiq_core.spice spice/ossiq_amp.spice
	mkdir -p build
	$(PYTHON) tools/loops_core.py --core spice/ossiq_core.spice --amp spice/ossiq_amp.spice --out $@

clean:
	rm -rf build

.PHONY: all ctrl loops test unit clean

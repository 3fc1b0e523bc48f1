PYTHON ?= python3
YOSYS ?= yosys

all: ctrl

ctrl: build/ossiq_ctrl.spice

build/ossiq_ctrl.json: rtl/ossiq_ctrl.sv tools/ctrl_synth.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl_synth.log -c tools/ctrl_synth.tcl

build/ossiq_ctrl.spice: build/ossiq_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py build/ossiq_ctrl.json $@

test: ctrl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ossiq.toml

unit: ctrl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

.PHONY: all ctrl test unit clean

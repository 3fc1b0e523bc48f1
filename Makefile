PYTHON ?= python3
YOSYS ?= yosys
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# four runs at a time cost about a quarter less CPU a run than eight on a shared 8-core machine
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

all: ctrl loops layout pex

ctrl: build/ossiq_ctrl.spice

build/ossiq_ctrl.json: rtl/ossiq_ctrl.sv tools/ctrl_synth.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl_synth.log -c tools/ctrl_synth.tcl

build/ossiq_ctrl.spice: build/ossiq_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py build/ossiq_ctrl.json $@

test: all
	$(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq_caparray.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq_opamp.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq_crossings.toml

unit: all
	$(PYTHON) -m pytest -q tests

loops: build/ossiq_core_loops.spice

build/ossiq_core_loops.spice: tools/loops_core.py spice/ossiq_core.spice spice/ossiq_amp.spice
	mkdir -p build
	$(PYTHON) tools/loops_core.py --core spice/ossiq_core.spice --amp spice/ossiq_amp.spice --out $@

OPAMPS = ossiq_opamp ossiq_opamp_bq

layout: build/gds/ossiq_caparray.gds $(OPAMPS:%=build/gds/%.gds)

build/layout/ossiq_caparray.sites: tools/caparray_gen.py
	mkdir -p build/layout
	$(PYTHON) tools/caparray_gen.py --sites $@

# magic falls back to its prompt on a script error, so stdin is closed and the gds checked
build/gds/ossiq_caparray.gds: layout/ossiq_caparray.tcl build/layout/ossiq_caparray.sites
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ossiq_caparray.tcl \
		< /dev/null > build/layout/ossiq_caparray.log 2>&1
	test -s $@

# one script draws both compensations
build/gds/ossiq_opamp.gds build/gds/ossiq_opamp_bq.gds &: layout/ossiq_opamp.tcl
	mkdir -p build/gds build/layout
	rm -f $(OPAMPS:%=build/gds/%.gds)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ossiq_opamp.tcl \
		< /dev/null > build/layout/ossiq_opamp.log 2>&1
	for cell in $(OPAMPS); do test -s build/gds/$$cell.gds || exit 1; done

# the opamps are simulated from Magic's extraction with their fingers merged (tools/merge_fingers.py)
pex: $(OPAMPS:%=build/pex/%.spice)

# signoff extract refuses a configuration whose extracted netlist is missing, so Magic's own
# extraction runs on a copy without those keys
build/opamp_extract.toml: signoff/ossiq_opamp.toml
	mkdir -p build
	grep -v '^extracted = ' signoff/ossiq_opamp.toml > $@
	signoff validate $@

build/pex/%.spice: build/gds/%.gds spice/%.spice tools/merge_fingers.py build/opamp_extract.toml
	signoff extract build/opamp_extract.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

plots: doc/ossiq_caparray.png doc/ossiq_opamp.png

doc/ossiq_caparray.png: build/gds/ossiq_caparray.gds tools/gds_png.py
	$(KLAYOUT_PYTHON) tools/gds_png.py build/gds/ossiq_caparray.gds $@

doc/ossiq_opamp.png: build/gds/ossiq_opamp.gds tools/gds_png.py
	$(KLAYOUT_PYTHON) tools/gds_png.py --layers all build/gds/ossiq_opamp.gds $@

CROSSINGS = ss_cold_nominal_rc ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc
BLOCK_BENCHES = bias_ref atest_inshort atest_select amp_open amp_start

crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
	    grep "^$$bench $$corner:" build/crossings/$$bench.$$corner.log; \
	  done; \
	done
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq_caparray.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/ossiq_crossings.toml

# model records: parameters from the model bench at each corner, then the runs on them
MODEL_CORNERS = tt ss_hot ss_cold ff_cold
MODEL_INPUTS = $(wildcard spice/*.spice) $(wildcard benches/*.inc) $(wildcard model/*.sv) \
	tools/model_bench.py tools/model_fit.py tools/model_records.py signoff/ossiq.toml

build/model/%/model_params.txt: $(MODEL_INPUTS) | all
	$(PYTHON) tools/model_records.py params --corner $* --out build/model

model-params: $(MODEL_CORNERS:%=build/model/%/model_params.txt)

model-sweep: model-params
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) tools/model_records.py sweep --folder build/model

model-search: model-params
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) tools/model_records.py search --folder build/model

# the datasheet plots are simulated again at every make, through a copy of signoff/ossiq.toml
# with the plot decks added, so they show the current netlists and the extracted array
PLOT_BENCHES = plot_response plot_centre plot_noise
PLOT_CORNERS = tt,ss_hot,ss_cold,ff_cold

build/plots.toml: signoff/ossiq.toml
	mkdir -p build
	cp signoff/ossiq.toml $@
	for bench in $(PLOT_BENCHES); do \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench >> $@; \
	done
	signoff validate $@

build/venv/installed:
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy
	touch $@

datasheet-plots: ctrl layout plots build/plots.toml build/venv/installed
	signoff sim build/plots.toml plot_response --corner $(PLOT_CORNERS) --samples 0 -j 2
	signoff sim build/plots.toml plot_centre --corner $(PLOT_CORNERS) --samples 0 -j 2
	signoff sim build/plots.toml plot_noise --corner ss_hot --samples 0 -j 1
	build/venv/bin/python tools/datasheet_plots.py --runs build/signoff --config plots --out doc

clean:
	rm -rf build

ctrl-bench:
	$(PYTHON) tools/ctrl_bench.py bench

ctrl-reset: ctrl
	$(PYTHON) tools/ctrl_bench.py reset

flow:
	bash flow/run.sh

.PHONY: all ctrl loops layout pex plots datasheet-plots test unit crossings model-params model-sweep model-search ctrl-bench ctrl-reset flow clean

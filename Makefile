# bordrive: build, test and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell python3 tools/config_names.py bench)
CORNERS := $(shell python3 tools/config_names.py corner)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all deps layout layout-plots cosim logic-loop test unit signoff sim plots clean crossings mismatch offsets efficiency model-speed datasheet loop-variants idle-windows

LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: deps layout cosim
	@for tool in ngspice signoff magic iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# drawn blocks: one Magic script a cell, GDS in build/gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

# layout pictures for the documents, with the klayout module of $(KLAYOUT_PYTHON)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plots: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

# trim logic for the sequence deck's d_cosim: the flow's synthesised gates with the kit's cell models
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cosim: build/cosim/trim_logic.vvp

build/cosim/trim_logic.vvp: rtl/trim_search.sv rtl/trim_cosim.sv flow/config.mk flow/trim_search.sdc flow/synth.sh
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	flow/synth.sh build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s trim_cosim -o $@ $(CELL_MODELS)/primitives.v \
	  $(CELL_MODELS)/sky130_fd_sc_hd.v build/cosim/trim_search.v rtl/trim_cosim.sv

deps: export PIP_ROOT_USER_ACTION = ignore
deps:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into a log of its own, so that one configuration's last long
# runs overlap the other's. The logs are printed in turn when all have ended.
signoff:
	@mkdir -p build/signoff-logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-logs/$$name.log 2>&1 & echo $$! > build/signoff-logs/$$name.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/signoff-logs/$$name.pid) || status=1; \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	done; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=loop CORNER=tt
sim: all
	@test -n "$(filter $(BENCH),$(BENCHES))" || { echo "unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2; }
	@test -n "$(filter $(CORNER),$(CORNERS))" || { echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2; }
	signoff sim signoff/bordrive.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

clean:
	rm -rf build

# datasheet plots from the last loop run at tt (make sim BENCH=loop CORNER=tt first)
plots: deps
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_loop.py build/sim/loop-tt/spec/loop/tt doc/loop_tt.png

# block benches at the corners the ranges allow beyond the locked ones, once (doc/crossings.rst)
crossings: all
	tools/crossings.sh

# the loop with ten mismatch samples (or SAMPLES) at tt and ss_hot, once (doc/mismatch.rst)
mismatch: all
	signoff sim sweeps/mismatch.toml loop --out build/mismatch $(if $(SAMPLES),--samples $(SAMPLES))

# comparator threshold shifts over ten mismatch samples at tt, once (doc/mismatch.rst)
offsets: all
	signoff sim sweeps/offsets.toml comparator_offset --corner tt --out build/offsets

# efficiency against load power on transistors at tt, once (doc/efficiency_tt.csv, for the datasheet)
efficiency: all
	signoff sim sweeps/efficiency.toml loop --corner tt --out build/efficiency
	$(PYTHON) tools/efficiency_csv.py doc/efficiency_tt.csv build/efficiency/spec/values.csv

# The trim search on the transistor loop at tt through d_cosim, once (doc/trim_logic.rst). The
# gates come from a synthesis with 32-period halves and 32 periods of settling, so the seven windows
# take about 700 periods of the whole chip instead of 14,800.
logic-loop: all
	VERILOG_TOP_PARAMS="WINDOW_LOG2 5 SETTLE_PERIODS 32" flow/synth.sh build/logic_loop
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s trim_cosim -o build/logic_loop/trim_logic.vvp \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v build/logic_loop/trim_search.v rtl/trim_cosim.sv
	signoff sim sweeps/logic_loop.toml logic_loop --corner tt --out build/logic_loop/sim

# Loop coefficient variants on the model of the 4 ohm part at tt (doc/variant_4ohm.rst): THD+N
# against the idle switching share. VARIANT_RUN: a model bench run folder of that configuration.
VARIANT_RUN ?= build/sim/model4-tt/spec/model/tt
loop-variants: deps
	test -f $(VARIANT_RUN)/model_params.txt || signoff sim signoff/bordrive_4ohm.toml model --corner tt --out build/sim/model4-tt
	$(PYTHON) tools/loop_variants.py $(VARIANT_RUN) 4.5 doc/loop_variants_4ohm_tt.rst

# Idle deck windows on the model (doc/idle_window.rst): each window's supply current less the
# model's long run, both parts at the four corners. IDLE_RUNS: NAME=RUN:VDDH for each model bench run.
IDLE_RUNS ?= 8ohm_tt=build/sim/model-tt/spec/model/tt:3.3
idle-windows: deps
	$(PYTHON) tools/idle_windows.py doc/idle_windows_table.rst "$(IDLE_LABEL)" $(IDLE_RUNS)

# CPU time of the model and of the transistor loop over the same 300 periods at tt (not a test)
model-speed: all
	$(PYTHON) model/model_speed.py

# datasheet curves from the model at tt (MODEL_RUN: a model bench run folder, by default a fresh one)
MODEL_RUN ?= build/sim/model-tt/spec/model/tt
datasheet: deps
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	test -f $(MODEL_RUN)/model_params.txt || signoff sim signoff/bordrive.toml model --corner tt --out build/sim/model-tt
	$(PYTHON) tools/datasheet_plots.py $(MODEL_RUN) doc/efficiency_tt.csv doc

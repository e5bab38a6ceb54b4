# Baoweave receive front end

SIGNOFF ?= signoff
CONFIG ?= signoff/baoweave.toml
BENCH ?= notch
CORNER ?= tt
HOST_PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

# pinned Python packages, in a venv of the build so that HOME is never needed
VENV := build/venv
PACKAGES := numpy==2.4.6 pytest==8.3.4 cocotb==2.1.0 matplotlib==3.11.2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# caches stay in the build, never in HOME
# pip asks rustc for its version for its user agent, and a rustup proxy on the PATH then writes its
# settings into HOME, so rustup's home is kept in the build as well.
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export RUSTUP_HOME := $(CURDIR)/build/rustup
PYTHON := $(VENV)/bin/python3

.PHONY: all test notch sim signoff codes circuits cosim notch-mismatch venv layout layout-png p2-loads crossed-corners weight-fit power-table psrr-split psrr-mismatch

all: circuits test

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# unit tests of the model, the generators and the bench measurements
test: circuits cosim venv
	$(PYTHON) -m pytest -q tests

# the main job: the notch at the typical corner
notch: circuits cosim layout venv
	@echo "notch: 141 ns and 280 ns transients of the whole receiver at tt, about 17 minutes of one core"
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) notch --corner tt --out build/signoff/notch_main & pid=$$!; \
	tools/follow_progress.sh $$pid build/signoff/notch_main notch; \
	wait $$pid; status=$$?; \
	echo "notch: $$(( $$(date +%s) - start )) s"; exit $$status

# one bench at one corner, e.g. make sim BENCH=gain CORNER=ss_cold
sim: circuits cosim layout venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off, every configuration
signoff: circuits cosim layout venv
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/dev_*) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; done; exit $$status

# notch with fixed-seed mismatch at the extreme corners, about two CPU hours, recorded in doc/records
notch-mismatch: circuits cosim layout venv
	mkdir -p doc/records
	status=0; record=build/notch_mismatch.txt; \
	{ echo "# written by make notch-mismatch on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"; \
	  echo "# notch with 4 fixed-seed mismatch samples, path 1 extracted, path 2 schematic"; } > $$record; \
	for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) notch --corner $$corner --samples 4 \
	    --out build/signoff/notch_mismatch_$$corner >> $$record 2>&1 || status=1; \
	done; cp $$record doc/records/notch_mismatch.txt; cat $$record; exit $$status

# supply rejection with 16 fixed-seed mismatch samples at ss_cold and ff_hot, recorded in doc/records;
# about 34 receiver transients, some six CPU hours
JOBS ?= $(shell nproc)
psrr-mismatch: circuits cosim layout venv
	mkdir -p doc/records build/psrr_mismatch
	record=build/psrr_mismatch/psrr_mismatch.txt; \
	{ echo "# written by make psrr-mismatch on commit $$(git describe --always --dirty), $$(date -u +%F)"; \
	  echo "# supply rejection at 10 MHz, nominal and 16 fixed-seed mismatch samples a corner, path 1 extracted"; } > $$record; \
	$(SIGNOFF) sim $(CONFIG) psrr --corner ss_cold,ff_hot --samples 16 -j $(JOBS) \
	  --out build/signoff/psrr_mismatch > build/psrr_mismatch/sim.log 2>&1; status=$$?; \
	cat build/psrr_mismatch/sim.log >> $$record; \
	$(PYTHON) -m baoweave_bench.mismatch_record build/signoff/psrr_mismatch/spec/values.csv \
	  supply_rejection_mismatch 40 46 16 \
	  >> $$record || status=1; \
	cp $$record doc/records/psrr_mismatch.txt; cat $$record; exit $$status

# supply leak by domain at one corner and mismatch sample, e.g. make psrr-split CORNER=ss_cold SAMPLE=4;
# seven receiver transients at once (DOMAINS=lo_gate,lo_drive runs a few), appended to doc/records/psrr_split.txt
SAMPLE ?=
DOMAINS ?=
psrr-split: circuits cosim layout venv
	mkdir -p doc/records build/psrr_split
	record=build/psrr_split/psrr_split_$(CORNER)_$(or $(SAMPLE),nominal).txt; \
	{ echo; echo "# written by make psrr-split on commit $$(git describe --always --dirty), $$(date -u +%F)"; \
	  echo "# $(CORNER), mismatch sample $(or $(SAMPLE),none), 10 mV at 10 MHz on one domain at a time, path 1 extracted"; } > $$record; \
	PSRR_SAMPLE=$(SAMPLE) PSRR_SPLIT_DOMAINS=$(DOMAINS) $(SIGNOFF) sim $(CONFIG) psrr_split --corner $(CORNER) --samples 0 \
	  --out build/signoff/psrr_split_$(CORNER)_$(or $(SAMPLE),nominal) > $$record.log 2>&1; status=$$?; \
	table=build/signoff/psrr_split_$(CORNER)_$(or $(SAMPLE),nominal)/spec/psrr_split/$(CORNER)/split_table.txt; \
	if [ $$status = 0 ] && [ -f $$table ]; then cat $$table >> $$record; else cat $$record.log >> $$record; status=1; fi; \
	cat $$record >> doc/records/psrr_split.txt; cat $$record; exit $$status

# receiver supply power at every corner and both supply ends, recorded in doc/records
power-table: circuits cosim layout venv
	mkdir -p doc/records build/power
	status=0; record=build/power/power.txt; \
	{ echo "# written by make power-table on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"; \
	  echo "# receiver supply power in mW, LO running, both paths in phase, path 1 extracted"; } > $$record; \
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) power --corner $$corner --at vdd=1.62,1.8,1.98 \
	    --out build/signoff/power_$$corner > build/power/$$corner.txt 2>&1 & \
	done; wait; \
	for corner in tt ss_cold ff_hot; do \
	  grep -q "^power $$corner" build/power/$$corner.txt || status=1; cat build/power/$$corner.txt >> $$record; \
	done; cp $$record doc/records/power.txt; cat $$record; exit $$status

# notch code pair from the model's search over the recorded weight fit
codes: venv
	$(PYTHON) -m baoweave_model.codes --weights $(WEIGHTS) --write benches/notch_codes.inc

# path 2 keeps the array's schematic under a name of its own, with the loads of path 1
circuits: circuits/slice_array_p2.spice

circuits/slice_array_p2.spice: circuits/slice_array.spice circuits/slice_array_p2.loads tools/path2_netlist.py
	$(HOST_PYTHON) tools/path2_netlist.py circuits/slice_array.spice circuits/slice_array_p2.loads $@

# the slice-walk sequencer for the receiver's d_cosim, which loads it from the build
cosim: build/walk_sequencer_cosim.vvp

build/walk_sequencer_cosim.vvp: rtl/walk_sequencer_cosim.sv rtl/walk_sequencer.sv
	mkdir -p build
	iverilog -g2012 -s walk_sequencer_cosim -o $@ $^

# path 2's loads from path 1's extraction, rerun after any change to the layout
p2-loads: layout venv
	$(SIGNOFF) extract signoff/slice_array.toml slice_array
	$(PYTHON) tools/extracted_loads.py build/extracted/slice_array.spice \
	  --origin "signoff extract on commit $$(git rev-parse --short HEAD), $$(date -u +%F)" \
	  > build/slice_array_p2.loads
	mv build/slice_array_p2.loads circuits/slice_array_p2.loads
	$(MAKE) circuits

# the drawn slice array of path 1, and its picture for the documents
layout:
	$(PYTHON_EXE) layout/slice_array.py

layout-png: layout
	$(PYTHON_EXE) layout/slice_array_png.py

# block benches at the crossed corners on a copy of the commit, recorded in doc/records
crossed-corners: venv
	SIGNOFF=$(SIGNOFF) sweeps/crossed_corners.sh

# per-segment weights of both paths at the three corners and the minimax code pair, some CPU hours
weight-fit: venv
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) sweeps/weight_fit.sh

# datasheet curves in doc/plots, from the fitted weights, a sign-off run and three model_lnta runs
# (about 3.5 CPU minutes each, two at once), about 7 minutes in all
.PHONY: plots
WEIGHTS ?= doc/records/weight_fit.json
SIGNOFF_RUN ?= build/signoff/baoweave
# how the gain curve names that run, such as "of the clean-clone CI on COMMIT"
RUN_NAME ?=
PLOTS_DIR ?= doc/plots

plots: circuits layout venv
	@start=$$(date +%s); \
	$(PYTHON) -m baoweave_model.plots --weights $(WEIGHTS) --codes benches/notch_codes.inc \
	  --signoff-run $(SIGNOFF_RUN) $(if $(RUN_NAME),--run-name "$(RUN_NAME)") --runs build/plots --out $(PLOTS_DIR) \
	  --commit "commit $$(git describe --always --dirty)" --signoff $(SIGNOFF); status=$$?; \
	echo "plots: $$(( $$(date +%s) - start )) s"; exit $$status

# slice-walk sequencer: the cocotb bench, the Icarus reset test and the stock OpenROAD flow
.PHONY: sequencer-bench sequencer-reset sequencer-flow

sequencer-bench: venv
	@out=$$($(PYTHON) tests/sequencer/run_bench.py) || exit 1; echo "$$out"; \
	echo "$$out" | grep -qx 'failures = 0'

sequencer-reset:
	@out=$$(tests/sequencer/run_reset.sh) || exit 1; echo "$$out"; \
	echo "$$out" | grep -qx 'unknown_outputs = 0'

sequencer-flow: venv
	@out=$$(flow/run.sh) || exit 1; echo "$$out"; \
	echo "$$out" | awk '/^(setup|hold)_slack_ns = / && $$3 < 0 { bad = 1 } \
	  /^drc_violations = / && $$3 != 0 { bad = 1 } END { exit bad }'

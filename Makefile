# Baoweave receive front end

SIGNOFF ?= signoff
CONFIG ?= signoff/baoweave.toml
BENCH ?= notch
CORNER ?= tt
HOST_PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

# pinned Python packages, in a venv of the build so that HOME is never needed
VENV := build/venv
PACKAGES := numpy==2.4.6 pytest==8.3.4 cocotb==2.1.0
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3

.PHONY: all test notch sim signoff codes circuits notch-mismatch venv layout layout-png p2-loads crossed-corners weight-fit

all: circuits test

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# unit tests of the model, the generators and the bench measurements
test: circuits venv
	$(PYTHON) -m pytest -q tests

# the main job: the notch at the typical corner
notch: circuits layout venv
	@echo "notch: two 280 ns transients of the whole receiver at tt, about half an hour of one core"
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) notch --corner tt; status=$$?; \
	echo "notch: $$(( $$(date +%s) - start )) s"; exit $$status

# one bench at one corner, e.g. make sim BENCH=gain CORNER=ss_cold
sim: circuits layout venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off, every configuration
signoff: circuits layout venv
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/dev_*) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; done; exit $$status

# notch with fixed-seed mismatch at the extreme corners, about two CPU hours, recorded in doc/records
notch-mismatch: circuits layout venv
	mkdir -p doc/records
	status=0; record=build/notch_mismatch.txt; \
	{ echo "# written by make notch-mismatch on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"; \
	  echo "# notch with 4 fixed-seed mismatch samples, path 1 extracted, path 2 schematic"; } > $$record; \
	for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) notch --corner $$corner --samples 4 \
	    --out build/signoff/notch_mismatch_$$corner >> $$record 2>&1 || status=1; \
	done; cp $$record doc/records/notch_mismatch.txt; cat $$record; exit $$status

# notch code pair from the model's search
codes: venv
	$(PYTHON) -m baoweave_model.codes --write benches/notch_codes.inc

# path 2 keeps the array's schematic under a name of its own, with the loads of path 1
circuits: circuits/slice_array_p2.spice

circuits/slice_array_p2.spice: circuits/slice_array.spice circuits/slice_array_p2.loads tools/path2_netlist.py
	$(HOST_PYTHON) tools/path2_netlist.py circuits/slice_array.spice circuits/slice_array_p2.loads $@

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

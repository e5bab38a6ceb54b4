# Baoweave receive front end

SIGNOFF ?= signoff
CONFIG ?= signoff/baoweave.toml
BENCH ?= notch
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test notch sim signoff codes circuits notch-mismatch

all: circuits test

# unit tests of the model and the bench measurements
test: circuits
	$(PYTHON) -m pytest -q tests

# the main job: the notch at the typical corner
notch:
	$(SIGNOFF) sim $(CONFIG) notch --corner tt

# one bench at one corner, e.g. make sim BENCH=gain CORNER=ss_cold
sim: circuits
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off, every configuration
signoff: circuits
	$(SIGNOFF) run $(CONFIG)

# notch with fixed-seed mismatch at the extreme corners, about two CPU hours, recorded in doc/records
notch-mismatch: circuits
	mkdir -p doc/records
	status=0; echo "# written by make notch-mismatch: notch with 4 fixed-seed mismatch samples, schematic" \
	  > doc/records/notch_mismatch.txt; \
	for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) notch --corner $$corner --samples 4 \
	    --out build/signoff/notch_mismatch_$$corner >> doc/records/notch_mismatch.txt 2>&1 || status=1; \
	done; cat doc/records/notch_mismatch.txt; exit $$status

# notch code pair from the model's search
codes:
	$(PYTHON) -m baoweave_model.codes --write benches/notch_codes.inc

# path 2 keeps the array's schematic under a name of its own
circuits: circuits/slice_array_p2.spice

circuits/slice_array_p2.spice: circuits/slice_array.spice
	sed -e '1s/.*/* slice_array_p2: path 2 copy of slice_array, generated from slice_array.spice by make; do not edit/' \
	    -e 's/slice_unit/slice_unit_p2/g' \
	    -e 's/^\.subckt slice_array /.subckt slice_array_p2 /' \
	    -e 's/^\.ends slice_array$$/.ends slice_array_p2/' $< > $@

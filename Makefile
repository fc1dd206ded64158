# obelune: benches and sign-off through the machine's signoff command

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= event
CORNER ?= tt

.PHONY: all event sim block test unit signoff crossings plots clean layout layout-png records-model

all: test

# main job: one full-scale event through the channel at the typical corner
event: layout
	signoff sim signoff/obelune.toml event --corner tt --samples 0

sim: layout
	signoff sim signoff/obelune.toml $(BENCH) --corner $(CORNER)

# block benches used while designing
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit layout signoff

# shortest benches at the crossings of the specification's ranges, outside ci
CROSSINGS := ss_cold_bcs ff_cold_wcs ff_hot_wcs ff_hot_low ss_cold_high
crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in zin stability headroom trim; do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	  signoff sim benches/blocks/blocks.toml bias_op --corner $$corner || exit 1; \
	done

# model records at every corner into doc/records and doc/img, outside ci
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs
RECORD_MODEL_OUT := build/signoff/records.sim.model_records
records-model: layout
	mkdir -p build/model
	openvaf model/obl_channel.va -o build/model/obl_channel.osdi
	signoff sim benches/records/records.toml model_records --corner $(RECORD_CORNERS) -j 2 --out $(RECORD_MODEL_OUT); \
	$(PYTHON) -m obelune.record_model write --out $(RECORD_MODEL_OUT) --corners $(RECORD_CORNERS)

# datasheet plots from the run folders of the last signoff run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# drawn front end into build/gds, with the kit's pcells
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/frontend.py

# pictures of the drawn blocks for the notes
layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py

clean:
	rm -rf build

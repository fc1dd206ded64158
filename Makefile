# obelune: benches and sign-off through the machine's signoff command

PYTHON ?= python3
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check
PACKAGES := numpy scipy pytest matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= event
CORNER ?= tt

.PHONY: all setup event sim block test unit signoff crossings plots clean layout layout-png antenna latchup zin-rc model records records-model flow flow-png

all: test

# the python packages that the measurements, tests and layout script import
# The layout script runs in $PYTHON_EXE where that has the klayout module, else
# in $(PYTHON), into which the module is then installed.
LAYOUT_PYTHON = $(shell if [ -n "$$PYTHON_EXE" ] && "$$PYTHON_EXE" -c "import klayout.db" >/dev/null 2>&1; then echo "$$PYTHON_EXE"; else echo $(PYTHON); fi)
setup:
	$(PIP) $(PACKAGES)
	$(LAYOUT_PYTHON) -c "import klayout.db" >/dev/null 2>&1 || $(PIP) klayout
	$(PYTHON) -c "import klayout.db" >/dev/null 2>&1 || $(PIP) klayout

# main job: one full-scale event through the channel at the typical corner
event: setup layout
	signoff sim signoff/obelune.toml event --corner tt --samples 0

sim: layout
	signoff sim signoff/obelune.toml $(BENCH) --corner $(CORNER)

# block benches used while designing
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: setup unit layout antenna latchup model signoff

# shortest benches at the crossings of the specification's ranges, outside ci
CROSSINGS := ss_cold_bcs ff_cold_wcs ff_hot_wcs ff_hot_low ss_cold_high
crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in zin stability headroom trim; do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	  signoff sim benches/blocks/blocks.toml bias_op --corner $$corner || exit 1; \
	done

# the channel's verilog-a model, compiled by openvaf for ngspice's osdi
model: build/model/obl_channel.osdi

build/model/obl_channel.osdi: model/obl_channel.va
	mkdir -p build/model
	openvaf model/obl_channel.va -o $@

# model records at every corner into doc/records and doc/img, outside ci
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs
RECORD_MODEL_OUT := build/signoff/records.sim.model_records
RECORD_MODEL_RUN := signoff sim benches/records/records.toml model_records --corner $(RECORD_CORNERS) -j 4 --out $(RECORD_MODEL_OUT)
REVISION = $(shell git describe --always --dirty 2>/dev/null || echo unknown)
records-model: setup layout model
	$(RECORD_MODEL_RUN); \
	$(PYTHON) -m obelune.record_model write --out $(RECORD_MODEL_OUT) --corners $(RECORD_CORNERS) \
	  --command "$(RECORD_MODEL_RUN)" --revision "$(REVISION)"

# datasheet plots from the run folders of the last signoff run (needs matplotlib)
plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py

# every record into doc/records, outside ci
records: records-model records-noise records-scan

# noise spectrum and equivalent noise charge at ss_hot into doc/records, outside ci
# The generator runs after a failed simulation too, so that the record says it failed.
NOISE_RUN := build/signoff/records.sim.noise_spectrum/spec/noise_spectrum/ss_hot
NOISE_SIM := signoff sim benches/records/records.toml noise_spectrum --corner ss_hot --samples 0
.PHONY: records-noise
records-noise: setup layout
	$(NOISE_SIM); \
	$(PYTHON) -m obelune.record_noise write --run $(NOISE_RUN) --corner ss_hot \
	  --image doc/img/noise_ss_hot.png --sim-status $$? --command "$(NOISE_SIM)" --revision "$(REVISION)"

# threshold scan of single-pixel dark counts at tt into doc/records, outside ci
SCAN_RUN := build/signoff/records.sim.dark_scan/spec/dark_scan/tt
SCAN_SIM := signoff sim benches/records/records.toml dark_scan --corner tt --samples 0
.PHONY: records-scan
records-scan: setup layout
	$(SCAN_SIM) && \
	$(PYTHON) -m obelune.record_scan write --run $(SCAN_RUN) --command "$(SCAN_SIM)" --revision "$(REVISION)"

# drawn front end into build/gds, with the kit's pcells
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(LAYOUT_PYTHON) layout/frontend.py

# pictures of the drawn blocks for the notes
layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py

# the kit's stock OpenROAD flow on obl_ctrl, into build/flow
flow:
	sh flow/run.sh

flow-png: flow
	$(LAYOUT_PYTHON) flow/png.py build/flow/results/ihp-sg13g2/obl_ctrl/base/6_final.gds doc/img/layout_obl_ctrl.png

# the kit's antenna rules on each drawn block, one block at a time on one thread
antenna: layout
	$(PYTHON) layout/antenna.py

# every part of N+ active in the substrate within 20 um of a substrate tie (LU.b)
latchup: layout
	$(LAYOUT_PYTHON) layout/latchup.py

# input impedance of the drawn front end with wire resistance, outside ci
ZIN_RC_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs
zin-rc: layout
	signoff sim benches/blocks/frontend_rc.toml frontend_zin --corner $(ZIN_RC_CORNERS) -j 2

clean:
	rm -rf build

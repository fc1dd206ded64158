# obelune: benches and sign-off through the machine's signoff command

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= event
CORNER ?= tt

.PHONY: all event sim test unit signoff crossings clean

all: test

# main job: one full-scale event through the channel at the typical corner
event:
	signoff sim signoff/obelune.toml event --corner tt

sim:
	signoff sim signoff/obelune.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

# shortest benches at the crossings of the specification's ranges, outside ci
crossings:
	signoff sim signoff/obelune.toml zin --corner ss_cold
	signoff sim signoff/obelune.toml zin --corner ff_cold --at temp=85,vdd=1.08
	signoff sim signoff/obelune.toml zin --corner ff_cold --at temp=85,vdd=1.32

clean:
	rm -rf build

# bbpll-cdc: the converter's make targets.  `make test` is the project's test command (CI).
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/bbpll_cdc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test pytest signoff main open-sensor lock clean

all:
	@echo "nothing to build yet: the analog blocks are SPICE sources, simulated as they are"

## Python packages that the benches and tests import (pinned in requirements.txt)
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

## the project's test command: the pytest suite, then signoff run, whole, on each configuration
test: pytest signoff

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

## the main job: the whole circuit converting at the typical corner (1.0, 1.25, 1.5 pF)
main: setup
	$(SIGNOFF) sim $(CONFIG) cdc --corner tt

## DR-7, outside CI: the whole circuit at the typical corner with the sensor missing
open-sensor: setup
	$(SIGNOFF) sim $(CONFIG) open_sensor --corner tt

## copy the locked limits from the shared lock (never edited here; CI does not run this)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# bbpll-cdc: the converter's make targets.  `make test` is the project's test command (CI).
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/bbpll_cdc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= 4
CROSSINGS := ss_hot_hi ff_cold_hi ff_hot_lo ss_cold_bcs ff_hot_wcs sf_tt fs_tt

.PHONY: all tools setup test pytest signoff main model ring-noise decim flow flow-png open-sensor detuned-lock contributors crossings shuffle-check results lock layout layout-osc_pair layout-pd clean

## the analog blocks are SPICE sources; the drawn ones' GDS is built from their scripts
all: layout

## the tools every target uses: Icarus from Debian's packages if it is missing, the rest checked
## (the machine's EDA tools, the kit and the flow are not installed here)
TOOLS := ngspice signoff magic klayout netgen iverilog vvp yosys openroad
tools:
	@command -v iverilog >/dev/null 2>&1 && command -v vvp >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq iverilog; }
	@for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || { echo "tools: $$t is not on PATH"; exit 1; }; done
	@[ -d "$${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "tools: PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }
	@[ -f "$${FLOW_HOME:-}/Makefile" ] || { echo "tools: FLOW_HOME is not OpenROAD-flow-scripts' flow folder"; exit 1; }

## Python packages that the benches and tests import (pinned in requirements.txt)
setup: tools
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

## the project's test command: the pytest suite, the layouts, then signoff run, whole, on each configuration
test: pytest signoff

pytest: setup
	$(PY) -m pytest -q tests

## every configuration runs, one after another; the target fails at the end if any failed
signoff: setup layout
	@failed=""; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || failed="$$failed $$c"; done; \
	  if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

## the main job: the whole circuit converting at the typical corner (1.0, 1.25, 1.5 pF)
main: setup layout
	$(SIGNOFF) sim $(CONFIG) cdc --corner tt

## the loop model's parameters from block simulations and its ENOB (64 sensor values through the
## sinc2 RTL) at the typical corner, with the error split (the extracted pair; about 5 min)
model: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

## outside CI: the ring's per-stage noise figures for the loop model, at the three corners
ring-noise: setup
	@for c in tt slow_cold fast_hot; do $(SIGNOFF) sim $(CONFIG) ring_noise --corner $$c || exit 1; done

## the decimator's Icarus benches (signoff's decim bench): run folder build/decim, about 2 s
decim: tools
	$(PY) tb/run_decim.py

## the sinc2 decimator through the kit's stock OpenROAD flow: run folder build/flow, about 5 min of one thread
flow:
	$(PY) flow/run.py

## a PNG of the routed decimator (build/flow/sinc2_layout.png) from the flow's final GDS, KLayout in batch
flow-png:
	$${PYTHON_EXE:?PYTHON_EXE, the flow's Python with KLayout, is not set} flow/layout_png.py build/flow

## DR-7, outside CI: the whole circuit at the typical corner with the sensor missing
open-sensor: setup layout
	$(SIGNOFF) sim $(CONFIG) open_sensor --corner tt

## the drawn blocks, GDS under build/ only (both configurations and every whole-circuit bench read them);
## each fails where a part of its N+ Activ lies over 20 um from a substrate tie (LU.b, layout/latchup.py)
## the drawn ring pair: build/layout/osc_pair.gds and the project's extracted netlist beside it,
## from layout/osc_pair.tcl with the kit's Magic generators (about 2 s; signoff/osc_pair.toml reads both)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: layout-osc_pair layout-pd

layout-osc_pair:
	@mkdir -p build/layout
	@rm -f build/layout/osc_pair.gds build/layout/osc_pair_magic.spice build/layout/osc_pair_extracted.spice
	OSC_PAIR_GDS=build/layout/osc_pair.gds timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_pair.tcl \
	  < /dev/null > build/layout/osc_pair.log 2>&1
	@if grep -q '^ERROR' build/layout/osc_pair.log || [ ! -s build/layout/osc_pair_magic.spice ]; then \
	  grep -A8 '^ERROR' build/layout/osc_pair.log; echo "layout-osc_pair: see build/layout/osc_pair.log"; exit 1; fi
	$(PY) layout/canonical.py build/layout/osc_pair_magic.spice build/layout/osc_pair_extracted.spice
	@grep '^osc_pair:' build/layout/osc_pair.log
	$(PY) layout/latchup.py build/layout/osc_pair.gds osc_pair

## the drawn phase detector: build/layout/pd.gds from layout/pd.tcl with the kit's Magic
## generators (about 1 s; signoff/pd.toml reads it)
layout-pd:
	@mkdir -p build/layout
	@rm -f build/layout/pd.gds
	PD_GDS=build/layout/pd.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/pd.tcl \
	  < /dev/null > build/layout/pd.log 2>&1
	@if grep -q '^ERROR' build/layout/pd.log || [ ! -s build/layout/pd.gds ]; then \
	  grep -A8 '^ERROR' build/layout/pd.log; echo "layout-pd: see build/layout/pd.log"; exit 1; fi
	@grep '^pd:' build/layout/pd.log
	$(PY) layout/latchup.py build/layout/pd.gds pd

## DR-3, outside CI: the match bench's mean and sigma (30 seeded samples, tt), then 1.0 pF at
## slow_cold and 1.5 pF at fast_hot with the SCO detuned by mean +- 3 sigma (as an equivalent
## sensor offset); each must lock (detuned_slips = 0).  About 15 min on 8 cores.
detuned-lock: setup layout
	$(SIGNOFF) sim $(CONFIG) match --corner tt
	DETUNE=$$($(PY) bench/match_stats.py build/signoff/bbpll_cdc.sim.match/spec/values.csv) && \
	  echo "DETUNE (mean, sigma in %) = $$DETUNE" && \
	  DETUNE=$$DETUNE $(SIGNOFF) sim $(CONFIG) detuned_lock --corner slow_cold && \
	  DETUNE=$$DETUNE $(SIGNOFF) sim $(CONFIG) detuned_lock --corner fast_hot

## DR-4, outside CI: each device group's own share of the ring-to-ring mismatch (match bench with
## only that group's mismatch on, 15 seeded samples a group, tt); about 30 min on 8 cores
contributors: setup
	$(PY) bench/contributors.py 15

## the crossings of the specification's ranges, outside CI: each block's shortest bench at the
## corners of bench/crossings.toml, and power-up in either supply order
crossings: setup layout
	@mkdir -p build/crossings
	@for b in bias_char ring_char pd_char ls_char; do for c in $(CROSSINGS); do echo "$$b $$c"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim bench/crossings.toml $$0 --corner $$1 --out build/crossings/$$0-$$1 \
	    > build/crossings/$$0-$$1.log 2>&1; echo "== $$0 $$1 (exit $$?)"; tail -n 4 build/crossings/$$0-$$1.log'
	@for c in tt slow_cold fast_hot; do $(SIGNOFF) sim $(CONFIG) startup_order --corner $$c \
	  --out build/crossings/startup_order-$$c > build/crossings/startup_order-$$c.log 2>&1 || exit 1; done
	$(PY) bench/crossings_report.py build/crossings

## R3-1, outside CI: pair_match at tt on the canonical extracted pair and on six copies whose
## capacitors are in seeded shuffled orders (the order Magic varies); every sample's figures must
## agree (bench/shuffle_check.py); its table goes to doc/shuffle_check.md.  About 28 min on 8 cores.
shuffle-check: setup layout
	$(PY) bench/shuffle_check.py 1 2 3 4 5 6; status=$$?; \
	  $(PY) bench/shuffle_check.py --report "$$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with uncommitted changes')" doc/shuffle_check.md 1 2 3 4 5 6 \
	  && exit $$status

## the generated results (doc/results.md and the README's results block) from one CI run:
## RUN is the run's clean clone, WALL the CI wall time it printed (s)
results:
	$(PY) doc/results.py $${RUN:?RUN is the CI run clone}/build/signoff --clone $(RUN) \
	  --command ".ci/run (clean clone, empty HOME)" --wall $${WALL:?WALL is the CI wall time in s}

## copy the locked limits from the shared lock (never edited here; CI does not run this)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

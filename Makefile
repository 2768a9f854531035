# Kudtick: make sim (the oscillator at typical) and make test (what CI runs).
# signoff is the project's sign-off tool (on PATH); ngspice, Python 3 and the sky130A kit under
# $PDK_ROOT are the others. Each target installs the Python packages it uses.

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
# the locked limits file is included by kudtick.toml, not a configuration of its own
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
export PDK_ROOT

.PHONY: sim test pytest signoff pydeps plotdeps pending clean gds startup-seeds review \
	review-recover review-enphase review-forced review-forced-sigma review-crossings

# The core's layout: the kit's Magic device generators and the klayout module draw
# build/gds/kudtick_core.gds (signoff/core.toml judges it)
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
gds:
	$(LAYOUT_PY) layout/core.py

pydeps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

plotdeps:
	@$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib numpy

# The main job: the whole oscillator at typical (no mismatch samples), its figures, and a plot of
# the ramps, vt and CLK written to build/sim/osc_tt.png from the waveform that same run wrote
sim: plotdeps
	signoff sim signoff/kudtick.toml osc --corner tt --samples 0
	mkdir -p build/sim
	$(PYTHON) tools/wave.py --corner tt --out build/sim/osc_tt.png

# What CI runs: the project's own tests, then signoff on every configuration
test: pytest signoff

pytest: pydeps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, printed in turn when all have
# ended. signoff/kudtick.toml alone leaves cores idle for its last half hour (its longest runs come
# last in its order); side by side saved little in the one run seen (design notes note 53)
signoff: gds
	@mkdir -p build/logs; \
	for c in $(CONFIGS); do \
	  log=build/logs/$$(basename $$c .toml).log; rm -f $$log.rc; \
	  ( signoff run $$c > $$log 2>&1; echo $$? > $$log.rc ) & \
	done; \
	wait; status=0; \
	for c in $(CONFIGS); do \
	  log=build/logs/$$(basename $$c .toml).log; \
	  echo "== signoff run $$c"; cat $$log; \
	  rc=$$(cat $$log.rc 2>/dev/null || echo none); \
	  if [ "$$rc" != 0 ] || tail -n 1 $$log | grep -q '^SIGNOFF FAIL\|^SIGNOFF ERROR'; then status=1; fi; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# A design-review run, not part of make test: start-up at slow under ten fixed mismatch seeds
# (review/startup_seeds.toml; 11 runs of the startup deck (16 us then, 13.5 us now), about 20 minutes each: 58 minutes
# with -j 4 on 2026-12-24).
# Its figures land in build/review/startup_seeds/spec/table.md
startup-seeds:
	signoff sim review/startup_seeds.toml startup --out build/review/startup_seeds

# Design-review runs of the whole circuit, not part of make test (each one deck at the corner where
# it is hardest; figures in build/review/NAME/spec/table.md):
#   review-recover  forced states, a brown-out and a supply plateau at slow (DR-5, S-1; about an
#                   hour alone)
#   review-enphase  EN lowered in each clock phase at fast (S-3; about 31 minutes)
#   review-forced   a forced 2 % source mismatch and a forced +-10 mV OTA offset at tt (DR-7, FC-4;
#                   about 40 minutes)
#   review-forced-sigma  the lock error's sigma by block from one-sigma forcings at tt (FC-4; about
#                   63 minutes; printed for the design notes, no row)
#   review-crossings  osc at four corners of its own where the clock runs slow or late (ff cold with
#                   R and C high, ss cold with R and C high and low, sf hot): every run reaches its
#                   16 whole periods and prints err_pct
review: review-recover review-enphase review-forced review-forced-sigma review-crossings

review-recover:
	signoff sim review/recover.toml recover --corner slow --samples 0 --out build/review/recover

review-enphase:
	signoff sim review/enphase.toml enphase --corner fast --samples 0 --out build/review/enphase

review-forced:
	signoff sim review/forced.toml forced --corner tt --samples 0 --out build/review/forced

review-forced-sigma:
	signoff sim review/forced.toml forced_sigma --corner tt --samples 0 --out build/review/forced_sigma

review-crossings:
	signoff sim review/crossings.toml osc --samples 0 --out build/review/crossings

pending:
	@cat signoff/pending

clean:
	rm -rf build

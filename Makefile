# SAMREF: benches, generated netlists, sizing runs and the project's checks.
# `make` runs every bench at the typical corner and prints its figures;
# `make check` passes the tests (pytest, then signoff run on each configuration).

PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = vref startup tc psrr loop trim latch op
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4

.PHONY: all netlists test check tcnull budget budget-check gmid corners mc clean

all: netlists
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# Typed-out netlists, each from the script committed beside it
netlists: spice/samref_res.spice benches/samref_loop.spice

spice/samref_res.spice: spice/samref_res.py
	$(PYTHON) spice/samref_res.py -o $@

benches/samref_loop.spice: samref/loopcut.py spice/samref.spice
	$(PYTHON) -m samref.loopcut

test:
	$(PYTHON) -m pytest -q tests

# The tests first, so that the drift tests read the committed netlists; then the
# netlists are typed out again from their scripts and every configuration is run.
check: test
	$(MAKE) --always-make netlists PYTHON=$(PYTHON)
	@echo "Open items, signoff/pending:"; cat signoff/pending
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Every bench at every corner, without mismatch (a longer run than CI's rows)
corners: netlists
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/corners

# The 100-sample mismatch run of the vref bench alone
mc: netlists
	$(SIGNOFF) sim signoff/samref.toml vref --corner tt --samples 100 -j $(JOBS) --out build/mc

# Sizing runs: the R2 sweep for the TC null, the error budget and the gm/ID tables
tcnull:
	$(PYTHON) -m samref.tcnull --units 51 52 53 --tune-l 0 4 8 12 --jobs $(JOBS) --work build/tcnull --output build/tcnull/tcnull.csv

budget:
	$(PYTHON) -m samref.budget

budget-check:
	$(PYTHON) -m samref.budget --check

gmid:
	$(PYTHON) -m samref.gmid --run-dir build/gmid

clean:
	rm -rf build

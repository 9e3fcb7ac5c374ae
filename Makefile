# SAMREF: benches, generated netlists, layouts, sizing runs and the project's checks.
# `make` runs every bench at the typical corner and prints its figures;
# `make check` passes the tests (pytest, then signoff run on each configuration).

PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = vref startup supply supply_step tc psrr loop trim latch
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS = samref_pnp samref_ota_pair samref_mirror
LAYOUTS = $(CELLS:%=build/layout/%.gds)
JOBS ?= 4

# A failed run must not hide behind tee
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# Crossings of the specification's ranges (benches/crossings.toml)
CROSSINGS = ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ss_cold_low_passives_low,ss_hot_low_passives_low,ff_hot_high_passives_high,ff_cold_high_passives_high

.PHONY: all netlists layout views plots model seqparts seq seq-flow test check tcnull budget budget-check gmid corners mc crossings clean

all: netlists layout
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)
	$(SIGNOFF) sim signoff/samref.toml op --corner tt --schematic --out build/op

# Typed-out netlists, each from the script committed beside it
netlists: spice/samref_res.spice benches/samref_loop.spice

spice/samref_res.spice: spice/samref_res.py
	$(PYTHON) spice/samref_res.py -o $@

benches/samref_loop.spice: samref/loopcut.py spice/samref.spice
	$(PYTHON) -m samref.loopcut

# The drawn blocks, and their PNG views in doc/
layout: $(LAYOUTS)

$(LAYOUTS): layout/samref_layout.py
	$(PYTHON) layout/samref_layout.py --out build/layout

views: layout
	$(PYTHON) layout/views.py --layouts build/layout --out doc

# The datasheet's plots, from the benches' own curves; a missed row is printed
# by the runs and fails the target once the plots are drawn
plots: netlists layout
	status=0; \
	$(SIGNOFF) sim signoff/samref.toml tc trim startup supply loop --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/plots/corners || status=1; \
	$(SIGNOFF) sim signoff/samref.toml psrr --corner tt --at code=0,16,31 --samples 0 -j $(JOBS) --out build/plots/codes || status=1; \
	$(SIGNOFF) sim signoff/samref.toml model --corner tt -j $(JOBS) --out build/plots/model || status=1; \
	$(PYTHON) -m samref.plots --corners build/plots/corners --codes build/plots/codes --model build/plots/model --out doc; \
	exit $$status

# The error model at tt; seqparts saves its coefficients and types out the
# sequencer bench's per-part tables from them
model: netlists layout
	$(SIGNOFF) sim signoff/samref.toml model --corner tt -j $(JOBS) --out build/model

seqparts: model
	$(PYTHON) -m samref.model --coefficients build/model/spec/model/tt/model_coefficients.json --save samref/data/model_coefficients_tt.json > /dev/null
	$(PYTHON) -m samref.seqparts

# The trim-search sequencer: reset test and self-checking bench in Icarus, and
# the kit's stock OpenROAD flow
seq:
	rtl/tb/seq_reset.sh
	rtl/tb/seq_bench.sh

seq-flow:
	flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

# The tests first, so that the drift tests read the committed netlists; then the
# netlists are typed out again from their scripts, the layouts drawn, and every
# configuration is run.
check: test
	$(MAKE) --always-make netlists layout PYTHON=$(PYTHON)
	@echo "Open items, signoff/pending:"; cat signoff/pending
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Every bench at every corner, without mismatch (a longer run than CI's rows)
corners: netlists layout
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/corners

# Each bench once at the crossings, at codes 0, 16 and 31 where the code bears on
# the figure. doc/crossings.rst is typed out from the logs, missed rows too, and
# the target then fails if a row was missed.
crossings: netlists layout
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml vref startup supply supply_step tc latch --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/mid | tee build/crossings/mid.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml psrr loop --corner $(CROSSINGS) --at code=0,16,31 --samples 0 -j $(JOBS) --out build/crossings/codes | tee build/crossings/codes.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml trim --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/trim | tee build/crossings/trim.log || status=1; \
	$(PYTHON) -m samref.crossings build/crossings/mid.log build/crossings/codes.log build/crossings/trim.log -o doc/crossings.rst; \
	exit $$status

# The 100-sample mismatch run of the vref bench alone
mc: netlists layout
	$(SIGNOFF) sim signoff/samref.toml vref --corner tt --samples 100 -j $(JOBS) --out build/mc

# Sizing runs: the R2 sweep for the TC null, the error budget and the gm/ID tables
tcnull:
	$(PYTHON) -m samref.tcnull --units 52 --tune-l 9 10 11 12 --shunt-l 620 640 660 --jobs $(JOBS) --work build/tcnull --output build/tcnull/tcnull.csv

budget:
	$(PYTHON) -m samref.budget

budget-check:
	$(PYTHON) -m samref.budget --check

gmid:
	$(PYTHON) -m samref.gmid --run-dir build/gmid

clean:
	rm -rf build

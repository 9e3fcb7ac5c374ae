# SAMREF: benches, generated netlists, layouts, sizing runs and the project's checks.
# `make` runs every bench at the typical corner and prints its figures;
# `make check` passes the tests (pytest, NPC around the drawn blocks' poly contacts, the
# start-up's release row under mismatch, then signoff run on each configuration).

# The project's Python, a venv with the pinned packages; the benches' post
# scripts call python3 from PATH, so the venv goes first there too
VENV = build/venv
PACKAGES = pytest==9.2.0 numpy==2.4.6 gdstk==1.0.3 klayout==0.30.12
PYTHON ?= $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff
BENCHES = vref startup supply supply_step enable tc psrr loop trim latch
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS = samref_pnp samref_ota_pair samref_mirror samref_res samref_ota_load samref_bias samref_trim samref_startup samref_cmp
LAYOUTS = $(CELLS:%=build/layout/%.gds)
DRAWERS = layout/samref_layout.py layout/drawing.py layout/res.py layout/ota_load.py layout/bias.py layout/trim.py layout/startup.py layout/cmp.py
JOBS ?= 4

# A failed run must not hide behind tee
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# Every trim code, for the PSRR sweep of the crossings run
ALL_CODES = $(shell seq -s, 0 31)

# Crossings of the specification's ranges (benches/crossings.toml)
CROSSINGS = ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ss_cold_low_passives_low,ss_hot_low_passives_low,ff_hot_high_passives_high,ff_cold_high_passives_high

.PHONY: venv all netlists layout npc views plots model seqparts seq seq-flow test check tcnull budget budget-check gmid corners mc crossings release-mc trim-mc selftrim clean

all: venv netlists layout
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)
	$(SIGNOFF) sim signoff/samref.toml op --corner tt --schematic --out build/op

venv: $(VENV)/bin/python

$(VENV)/bin/python:
	test -x $@ || { python3 -m venv $(VENV) && $(VENV)/bin/pip install --quiet --no-cache-dir $(PACKAGES); }

# Typed-out netlists, each from the script committed beside it
netlists: spice/samref_res.spice benches/samref_loop.spice benches/supply_dips.spice

spice/samref_res.spice: spice/samref_res.py | venv
	$(PYTHON) spice/samref_res.py -o $@

benches/supply_dips.spice: samref/dips.py | venv
	$(PYTHON) -m samref.dips -o $@

benches/samref_loop.spice: samref/loopcut.py spice/samref.spice | venv
	$(PYTHON) -m samref.loopcut

# The drawn blocks, and their PNG views in doc/
layout: $(LAYOUTS)

$(LAYOUTS) &: $(DRAWERS) spice/samref_res.py | venv
	$(PYTHON) layout/samref_layout.py --out build/layout

# NPC around every poly contact of the drawn blocks (the kit's licon.15), which the
# KLayout deck of signoff's DRC holds only inside the core area
npc: layout
	$(PYTHON) layout/npc_enclosure.py $(LAYOUTS)

views: layout
	$(PYTHON) layout/views.py --layouts build/layout --out doc

# The datasheet's plots, from the benches' own curves; a missed row is printed
# by the runs and fails the target once the plots are drawn
plots: netlists layout
	status=0; \
	$(SIGNOFF) sim signoff/samref.toml tc trim startup supply enable loop --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/plots/corners || status=1; \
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

test: venv
	$(PYTHON) -m pytest -q tests

# The tests first, so that the drift tests read the committed netlists; then the
# netlists are typed out again from their scripts, the layouts drawn and their poly
# contacts' NPC checked, the start-up's release row run under mismatch at its
# crossing, and every configuration run.
check: test
	$(MAKE) --always-make netlists layout PYTHON=$(PYTHON)
	$(MAKE) npc PYTHON=$(PYTHON)
	@echo "Open items, signoff/pending:"; cat signoff/pending
	$(MAKE) release-mc PYTHON=$(PYTHON)
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Every bench at every corner, without mismatch (a longer run than CI's rows)
corners: netlists layout
	$(SIGNOFF) sim signoff/samref.toml $(BENCHES) --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/corners

# Each bench once at the crossings, PSRR at every code and the loop at codes 0, 16
# and 31, and the release row under mismatch of release-mc. doc/crossings.rst is
# typed out from the logs, missed rows too, and the target then fails if a row
# was missed.
crossings: netlists layout
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml vref startup supply supply_step enable tc latch --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/mid | tee build/crossings/mid.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml psrr --corner $(CROSSINGS) --at code=$(ALL_CODES) --samples 0 -j $(JOBS) --out build/crossings/codes | tee build/crossings/codes.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml loop --corner $(CROSSINGS) --at code=0,16,31 --samples 0 -j $(JOBS) --out build/crossings/loop | tee build/crossings/loop.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml trim --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/trim | tee build/crossings/trim.log || status=1; \
	$(SIGNOFF) sim benches/crossings.toml psrr psrr_ramp --corner $(RELEASE_CROSSING) --samples 40 -j $(JOBS) --out build/crossings/mismatch | tee build/crossings/mismatch.log || status=1; \
	$(PYTHON) -m samref.crossings build/crossings/mid.log build/crossings/codes.log build/crossings/loop.log build/crossings/trim.log build/crossings/mismatch.log -o doc/crossings.rst; \
	exit $$status

# The start-up's release under mismatch at the crossing of its least margin (ff,
# -40 C, 1.98 V, high resistors and capacitors): the psrr bench's rows there, and
# psrr_release_mismatch and psrr_ramp_release_mismatch on 40 fixed-seed samples
# each (benches/crossings.toml). A missed row fails the target, and `make check`
# runs it.
RELEASE_CROSSING = ff_cold_high_passives_high

release-mc: netlists layout
	$(SIGNOFF) sim benches/crossings.toml psrr psrr_ramp --corner $(RELEASE_CROSSING) --samples 40 -j $(JOBS) --out build/release_mc

# The trim bench with mismatch at 27 C, 300 samples at tt and 40 at slow_cold;
# slow_cold needs --at temp=27, since samples otherwise run at the corner's -40 C.
# doc/trim_mc.rst is typed out from the sample folders, misses too, and the
# target then fails if a sample missed a trim row or a run failed.
trim-mc: netlists layout
	status=0; \
	$(SIGNOFF) sim signoff/samref.toml trim --corner tt --samples 300 -j $(JOBS) --out build/trim_mc/tt || status=1; \
	$(SIGNOFF) sim signoff/samref.toml trim --corner slow_cold --at temp=27 --samples 40 -j $(JOBS) --out build/trim_mc/slow_cold || status=1; \
	$(PYTHON) -m samref.trimmc build/trim_mc/tt/spec/trim build/trim_mc/slow_cold/spec/trim -o doc/trim_mc.rst || status=1; \
	exit $$status

# The self-trim at every corner, trimmed at 27 C, about 20 minutes a run (CI holds
# tt alone). doc/selftrim.rst is typed out from the log, misses too, and the
# target then fails if a row was missed.
selftrim: netlists layout
	mkdir -p build/selftrim
	status=0; \
	$(SIGNOFF) sim signoff/samref.toml selftrim --corner tt,slow_cold,fast_hot --at temp=27 --samples 0 -j $(JOBS) --out build/selftrim/corners | tee build/selftrim/corners.log || status=1; \
	$(PYTHON) -m samref.crossings build/selftrim/corners.log --corners signoff/samref.limits.toml --command "make selftrim" --selftrim -o doc/selftrim.rst; \
	exit $$status

# The 100-sample mismatch run of the vref bench alone
mc: netlists layout
	$(SIGNOFF) sim signoff/samref.toml vref --corner tt --samples 100 -j $(JOBS) --out build/mc

# Sizing runs: the R2 sweep for the TC null, the error budget and the gm/ID tables
tcnull:
	$(PYTHON) -m samref.tcnull --units 52 --tune-l 10.5 11.5 12 12.5 14 --shunt-l 124 126 128 --jobs $(JOBS) --work build/tcnull --output build/tcnull/tcnull.csv

budget:
	$(PYTHON) -m samref.budget

budget-check:
	$(PYTHON) -m samref.budget --check

gmid:
	$(PYTHON) -m samref.gmid --run-dir build/gmid

clean:
	rm -rf build

# The transistor trim of mismatch samples at tt (benches/trim_tc.toml): each
# sample trimmed at 27 C by the sequencer's rule with an ideal decision, then
# swept from -40 to 125 C at its code. doc/trim_tc.rst is typed out from the
# sample folders against the model bench at tt, and the target then fails if a
# run failed or the trimmed spread missed its row.
TRIM_TC_SAMPLES ?= 1300

.PHONY: trim-tc
trim-tc: netlists layout
	status=0; \
	$(SIGNOFF) sim signoff/samref.toml model --corner tt -j $(JOBS) --out build/trim_tc/model || status=1; \
	$(SIGNOFF) sim benches/trim_tc.toml trim_tc --corner tt --samples $(TRIM_TC_SAMPLES) -j $(JOBS) --out build/trim_tc/tt || status=1; \
	$(PYTHON) -m samref.trimtc build/trim_tc/tt/spec/trim_tc --model build/trim_tc/model/spec/model/tt --samples $(TRIM_TC_SAMPLES) -o doc/trim_tc.rst || status=1; \
	exit $$status

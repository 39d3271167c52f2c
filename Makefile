# ------------------------------------------------------------------------------
# Makefile    views, benches and tests of rapier-driver
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk

CONFIG  := signoff/rapier.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= function
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# Every recipe runs the project venv's Python, including the post scripts that
# signoff starts as python3.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv views sizing tables layout lvs-klayout picture bench test pytest signoff mismatch crossings ruggedness clean

all: views bench

# ------------------------------------------------------------------------------
# Project venv
# ------------------------------------------------------------------------------
# The stamp follows requirements.txt, so a changed pin rebuilds the venv.
$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
views: sizing layout

sizing: venv
	$(PYTHON) -m rapier.sizing report

# Rewrites the committed tables under sizing/tables from fresh ngspice runs
tables: venv
	$(PYTHON) -m rapier.sizing tables

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------
layout: venv
	$(PYTHON) layout/output_stage.py build/layout/output_stage.gds

# The kit's script ends with status 0 on a mismatch, so its log is read.
lvs-klayout: layout
	$(PYTHON) layout/cdl.py circuits/output_stage.sp build/layout/output_stage.cdl
	rm -rf build/lvs-klayout
	$(PYTHON) $(KIT_LVS) --layout=build/layout/output_stage.gds \
		--netlist=build/layout/output_stage.cdl --topcell=output_stage \
		--run_dir=build/lvs-klayout > build/layout/lvs-klayout.log 2>&1
	grep -q "Congratulations! Netlists match." build/lvs-klayout/output_stage.log
	@echo "KLayout LVS of output_stage: netlists match"

# Rewrites the committed picture of the core
picture: layout
	$(PYTHON) layout/picture.py build/layout/output_stage.gds doc/output_stage_layout.png

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 100 fixed-seed mismatch samples of the bias bench, outside CI
mismatch: venv
	signoff sim $(CONFIG) bias --corner tt --samples 100
	signoff sim $(CONFIG) bias --corner fast_hot --samples 100

# Shortest bench of each block at the crossings of the specification ranges,
# outside CI. Each log keeps the figures that doc/crossings.rst records.
CROSSINGS        := slow_cold_high fast_hot_low slow_fast_rc fast_slow_rc fast_cold_low slow_hot_high
CROSSING_BENCHES := function sparam bias ripple

crossings: venv
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^$$bench |^row " build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# 3:1 VSWR at eight phases, 3 dB above P1dB, outside CI. Each corner's
# command.log under build/ruggedness/signoff keeps the figures that
# doc/ruggedness.rst records at seven digits, which the summary log rounds.
# Each corner runs its phases one after the other, so the two corners take two
# ngspice processes.
ruggedness: venv layout
	mkdir -p build/ruggedness
	signoff sim benches/ruggedness.toml ruggedness --corner fast_cold,fast_hot --samples 0 -j 2 \
		--out build/ruggedness/signoff > build/ruggedness/ruggedness.log 2>&1; \
	    status=$$?; cat build/ruggedness/ruggedness.log; exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest lvs-klayout signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

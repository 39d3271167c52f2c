# ------------------------------------------------------------------------------
# Makefile    views, benches and tests of rapier-driver
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/rapier.toml
CORNER  ?= tt
BENCH   ?= function

.PHONY: all views sizing tables bench test pytest signoff clean

all: views bench

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
views: sizing

sizing:
	$(PYTHON) -m rapier.sizing report

# Rewrites the committed tables under sizing/tables from fresh ngspice runs
tables:
	$(PYTHON) -m rapier.sizing tables

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Makefile    views, benches and tests of rapier-driver
# ------------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
CONFIG     := signoff/rapier.toml
KIT_LVS    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
CORNER     ?= tt
BENCH      ?= function

.PHONY: all views sizing tables layout lvs-klayout picture bench test pytest signoff clean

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
# Layout of the core
# ------------------------------------------------------------------------------
layout:
	$(PYTHON) layout/output_stage.py build/layout/output_stage.gds

# The kit's script ends with status 0 on a mismatch, so its log is read.
lvs-klayout: layout
	$(PYTHON) layout/cdl.py circuits/output_stage.sp build/layout/output_stage.cdl
	rm -rf build/lvs-klayout
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/layout/output_stage.gds \
		--netlist=build/layout/output_stage.cdl --topcell=output_stage \
		--run_dir=build/lvs-klayout > build/layout/lvs-klayout.log 2>&1
	grep -q "Congratulations! Netlists match." build/lvs-klayout/output_stage.log
	@echo "KLayout LVS of output_stage: netlists match"

picture: layout
	$(PYTHON) layout/picture.py build/layout/output_stage.gds doc/output_stage_layout.png

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest lvs-klayout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/output_stage.toml

clean:
	rm -rf build

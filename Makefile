CONFIG := signoff/ragnegrail.toml
CORE_CONFIG := signoff/ragnegrail_core.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= python3

# Simulation point: CORNER is tt, ss or ff; VDD and T default to the corner's own.
CORNER ?= tt
ILOAD ?= 100u
SWEEP_JOBS ?= 5
JOBS ?= 8
CORNER_BENCHES := regulation loadstep core stability supply trip clkgen powerup
CORNER_NAME_tt := tt
CORNER_NAME_ss := ss_1v62_m40
CORNER_NAME_ff := ff_1v98_125
CORNER_NAME := $(CORNER_NAME_$(CORNER))
CORNER_VDD_tt := 1.8
CORNER_VDD_ss := 1.62
CORNER_VDD_ff := 1.98
VDD ?= $(CORNER_VDD_$(CORNER))
AT := --at iload=$(ILOAD) --at vdd=$(VDD)$(if $(T), --at temp=$(T))

# A bare make runs the tests, so all comes before the included targets.
all: test

include mk/ctrl.mk
include mk/flow.mk

.PHONY: all sim corners mismatch crossings test pytest signoff pending clean \
        layout extracted layout-picture drc lvs pex model datasheet sweep-load

# SIMULATION
sim: $(CTRL_VVP) extracted
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be tt, ss or ff" >&2; exit 2; }
	signoff sim $(CONFIG) regulation --corner $(CORNER_NAME) $(AT) --samples 0 -j 1

# Every bench at every corner of the sign-off, with no mismatch. Each bench runs to the end, and
# the target fails if any of them missed a row or could not run.
corners: $(CTRL_VVP) extracted
	@status=0; for bench in $(CORNER_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --samples 0 -j $(JOBS) || status=1; \
	done; exit $$status

# The sign-off's fixed-seed mismatch samples of the benches that have them.
mismatch: $(CTRL_VVP) extracted
	@status=0; \
	signoff sim $(CONFIG) regulation --corner tt --at iload=10u,100u --at vdd=1.8 --samples 8 -j $(JOBS) || status=1; \
	signoff sim $(CONFIG) trip --corner tt --samples 8 -j $(JOBS) || status=1; \
	exit $$status

# Block benches at the crossings of the ranges, run once outside CI and kept in doc/crossings.rst.
crossings: $(CTRL_VVP) extracted
	$(PYTHON) scripts/crossings.py

# TESTS AND SIGN-OFF
test: pytest signoff pending

pytest: $(CTRL_VVP)
	$(PYTHON) -m pytest -q tests

signoff: $(CTRL_VVP) extracted
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# LAYOUT
layout:
	$(PYTHON_EXE) layout/ragnegrail_core.py

# Every simulation of the core reads this netlist, so it is rebuilt from the layout first.
extracted: layout
	$(PYTHON_EXE) layout/ragnegrail_core_extracted.py

layout-picture: layout
	$(PYTHON_EXE) layout/ragnegrail_core_png.py

# KLayout's DRC shares the machine, so it runs on one thread.
drc: layout
	signoff run $(CORE_CONFIG) --only drc -j 1

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

pex: extracted
	signoff run $(CORE_CONFIG) --only pex
	signoff sim $(CORE_CONFIG) core --corner tt

# MODEL AND DATASHEET
# The model and its agreement at every corner, each in a folder of its own, then side by side.
model: $(CTRL_VVP) extracted
	signoff sim $(CONFIG) model --samples 0 -j 3 --out build/signoff/model
	signoff sim $(CONFIG) agreement --samples 0 -j 3 --out build/signoff/agreement
	$(PYTHON) scripts/model_table.py build/signoff/model/spec build/signoff/agreement/spec

# The datasheet reads the last sign-off of both configurations, so it runs one if there is none.
datasheet:
	@test -f build/signoff/ragnegrail/spec/values.csv -a -f build/signoff/ragnegrail_core/spec/values.csv \
	  || $(MAKE) --no-print-directory signoff
	$(PYTHON) scripts/datasheet.py

# The whole regulator at five loads and every corner, recorded in doc/sweep-load.rst, outside CI.
sweep-load: $(CTRL_VVP) extracted
	$(PYTHON) scripts/sweep_load.py --jobs $(SWEEP_JOBS)

clean:
	rm -rf build

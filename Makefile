# ==============================================================================
# Makefile  build, lane runs and checks of the gisdq slice
# ==============================================================================

CORNERS := tt ss ff
CORNER  ?= tt
CONFIG  := signoff/gisdq.toml
PYTHON  ?= python3

# Python environment of the benches and scripts, made once from
# requirements.txt with the machine's interpreter
VENV          := build/venv
VENV_STAMP    := $(VENV)/requirements.stamp
SYSTEM_PYTHON ?= /usr/bin/python3

# The venv comes first on PATH for every recipe, so that the python3 of the
# commands signoff starts is the venv's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := help

.PHONY: help venv lane channel ctle dac plots wireload build test check signoff corner-check

include model/model.mk
include rtl/rtl.mk
include ibis/ibis.mk
include flow/flow.mk

# ------------------------------------------------------------------------------
# Target list
# ------------------------------------------------------------------------------

help:
	@echo "gisdq make targets (CORNER is one of $(CORNERS), default tt)"
	@echo ""
	@echo "  venv                  Python environment in build/venv from requirements.txt"
	@echo "  build                 model, AMI library, logic bench, trainer and reset test"
	@echo "  test                  unit tests of the measurement and generator code"
	@echo "  signoff               signoff run of $(CONFIG), then the pending list"
	@echo "  check                 build, test and signoff, as CI runs them"
	@echo ""
	@echo "  lane CORNER=...       transistor lane, PRBS7 read and write"
	@echo "  ctle CORNER=...       CTLE gain and common mode"
	@echo "  dac CORNER=...        slicer trim range, steps and decision time"
	@echo "  channel               channel loss, pulse and Touchstone file"
	@echo "  interface             logic boundary windows at ss and ff, flow I/O constraints"
	@echo "  train CORNER=...      training trace of the logic on the model"
	@echo "  model-test            unit tests of the C++ model"
	@echo "  ibis                  ibis/gisdq.ibs from the ibis bench at every corner"
	@echo "  ami-check CORNER=...  AMI library against the transistor lane"
	@echo "  wireload              every corner bench at nominal and doubled wire load"
	@echo "  budget CORNER=...     energy and margin budget block by block"
	@echo "  flow                  logic through OpenROAD, slacks and layout plot"
	@echo "  datasheet             tables of doc/datasheet.md from the last signoff run"
	@echo "  plots                 channel, eye, training and bathtub plots"

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# An existing venv is kept, so that a rerun after a change of requirements.txt
# only installs into it.
$(VENV_STAMP): requirements.txt
	test -x $(VENV)/bin/python || $(SYSTEM_PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV_STAMP)

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------

corner-check:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

lane: corner-check venv build
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/lane-$(CORNER)

# The post step writes the line's Touchstone file into its run folder.
channel: venv
	signoff sim $(CONFIG) channel --corner tt --out build/channel
	cp build/channel/spec/channel/tt/gisdq_channel.s2p build/channel/gisdq_channel.s2p

ctle: corner-check venv
	signoff sim $(CONFIG) ctle --corner $(CORNER) --out build/ctle-$(CORNER)

dac: corner-check venv
	signoff sim $(CONFIG) dac --corner $(CORNER) --out build/dac-$(CORNER)

# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

plots: venv
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py
	$(PYTHON) scripts/plot_training.py
	$(PYTHON) scripts/plot_bathtub.py

# Every corner bench at nominal and doubled cwire, 96.7 CPU minutes for 52 runs
# in its last run
wireload: venv build
	$(PYTHON) scripts/wireload.py

# Logic boundary windows at ss and ff (make -j2 runs both at once), then the
# flow's I/O delays in flow/interface_timing.sdc
INTERFACE_RUNS := interface-ss interface-ff

.PHONY: interface $(INTERFACE_RUNS)

interface: venv $(INTERFACE_RUNS)
	$(PYTHON) scripts/write_interface_sdc.py

$(INTERFACE_RUNS): interface-%: venv
	signoff sim $(CONFIG) interface --corner $* --out build/interface-$*

# Energy bench at every corner, or at CORNER when given, then the budget
# table in build/budget. LANE_ROOT and RUNS_ROOT may name earlier runs (for
# example build/wireload/0.15e-15); a lane, offset, dac or model run missing
# there is made first, a lane costing about 20 CPU minutes.
BUDGET_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),$(CORNERS))
LANE_ROOT ?= build
RUNS_ROOT ?= build/budget
BUDGET_ROOTS = --corners "$(BUDGET_CORNERS)" --energy-root build/budget \
  --lane-root $(LANE_ROOT) --runs-root $(RUNS_ROOT)

.PHONY: budget
budget: corner-check venv build
	@mkdir -p build/budget
	$(PYTHON) scripts/budget.py $(BUDGET_ROOTS) --missing > build/budget/missing.txt
	while read bench corner root; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --out $$root/$$bench-$$corner || exit 1; \
	done < build/budget/missing.txt
	for corner in $(BUDGET_CORNERS); do \
	  signoff sim $(CONFIG) energy --corner $$corner --out build/budget/energy-$$corner || exit 1; \
	done
	$(PYTHON) scripts/budget.py $(BUDGET_ROOTS)

# Tables of doc/datasheet.md from a whole sign-off run, build/budget/budget.csv,
# doc/wireload.md and signoff/pending; the prose around them is hand-written.
RUN ?= build/signoff/gisdq

.PHONY: datasheet
datasheet: venv
	$(PYTHON) scripts/write_datasheet.py --run $(RUN)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Built programs, made before signoff runs the benches that call them
build: model-build logic-build

test: venv build
	$(PYTHON) -m pytest -q tests

signoff: venv build
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: venv build test signoff

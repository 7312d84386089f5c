# ==============================================================================
# Makefile                   Build, simulate and sign off the filter
# ==============================================================================

SIGNOFF    ?= signoff
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS    := typ slow_cold fast_hot fast_cold

.PHONY: all gds model sim test pytest signoff pending tables blocks survey crossings icmr thd-sweep trim-table \
        model-spectra model-offset layout-png usage-notes

all: gds model sim

# ------------------------------------------------------------------------------
# Op-amp layout
# ------------------------------------------------------------------------------
# The kit's PCells run in KLayout's Python, the assembly in gdstk.

BLOCKS     := opamp bias trimcap aafnet

gds: $(foreach block,$(BLOCKS),gds-$(block))

gds-%:
	$(PYTHON_EXE) layout/devices.py $*
	$(PYTHON) layout/$*.py

layout-png: gds
	$(PYTHON_EXE) layout/png.py

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: build/model/aaf.osdi

build/model/aaf.osdi: model/aaf.va
	@mkdir -p build/model
	openvaf model/aaf.va -o $@

# ------------------------------------------------------------------------------
# Filter at typical
# ------------------------------------------------------------------------------

sim: gds model
	$(SIGNOFF) sim signoff/aaf.toml cutoff --corner typ
	$(SIGNOFF) sim signoff/aaf.toml function --corner typ

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The filter's run takes every core. The small block configurations run
# beside it on two cores each, and their logs are printed after it.
BESIDE     := $(filter-out signoff/aaf.toml,$(CONFIGS))

signoff: gds model
	@mkdir -p build/logs
	@for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j 2 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	echo "== $(SIGNOFF) run signoff/aaf.toml"; \
	$(SIGNOFF) run signoff/aaf.toml; status=$$?; \
	wait; \
	for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design aids, outside CI
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/gmid.py

blocks: gds model
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/aaf.toml opamp --corner $$corner || exit 1; \
	  $(SIGNOFF) sim signoff/aaf.toml trimcap --corner $$corner || exit 1; \
	done

survey: model
	$(PYTHON) records/survey.py --signoff $(SIGNOFF) --config benches/aids.toml

crossings: gds model
	$(PYTHON) records/crossings.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 6

icmr: gds model
	@for corner in slow_cold fast_hot; do \
	  $(SIGNOFF) sim benches/aids.toml icmr --corner $$corner || exit 1; \
	done

thd-sweep: gds model
	$(PYTHON) records/thd_sweep.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 3

trim-table: gds model
	$(PYTHON) records/trim_table.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 3

model-spectra: gds model
	$(PYTHON) records/model_records.py spectra --signoff $(SIGNOFF)

model-offset: gds model
	$(PYTHON) records/model_records.py offset --signoff $(SIGNOFF)

usage-notes: gds model
	$(PYTHON) records/usage_notes.py --signoff $(SIGNOFF) --config benches/usage.toml --jobs 3

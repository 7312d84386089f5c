# ==============================================================================
# Makefile                   Build, simulate and sign off the filter
# ==============================================================================

SIGNOFF    ?= signoff
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS    := typ slow_cold fast_hot fast_cold

.PHONY: all gds model sim test pytest signoff pending tables blocks survey crossings icmr thd-sweep trim-table \
        model-spectra model-offset layout-png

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

signoff: gds model
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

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
	$(PYTHON) benches/survey.py --signoff $(SIGNOFF) --config benches/aids.toml

crossings: gds model
	$(PYTHON) benches/crossings.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 6

icmr: gds model
	@for corner in slow_cold fast_hot; do \
	  $(SIGNOFF) sim benches/aids.toml icmr --corner $$corner || exit 1; \
	done

thd-sweep: gds model
	$(PYTHON) benches/thd_sweep.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 3

trim-table: gds model
	$(PYTHON) benches/trim_table.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 3

model-spectra: gds model
	$(PYTHON) benches/model_records.py spectra --signoff $(SIGNOFF)

model-offset: gds model
	$(PYTHON) benches/model_records.py offset --signoff $(SIGNOFF)

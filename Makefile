# ==============================================================================
# Makefile                   Build, simulate and sign off the filter
# ==============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := typ slow_cold fast_hot

.PHONY: all sim test pytest signoff pending tables blocks

all: sim

# ------------------------------------------------------------------------------
# Filter at typical
# ------------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim signoff/aaf.toml cutoff --corner typ
	$(SIGNOFF) sim signoff/aaf.toml function --corner typ

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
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

blocks:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/aaf.toml opamp --corner $$corner || exit 1; \
	  $(SIGNOFF) sim signoff/aaf.toml trimcap --corner $$corner || exit 1; \
	done

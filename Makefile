# ==============================================================================
# Makefile                   Build, simulate and sign off the filter
# ==============================================================================

SIGNOFF    ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS    := typ slow_cold fast_hot fast_cold

.PHONY: all venv gds model extract-aafnet4 sim test pytest signoff pending tables blocks nodesets survey crossings crossings4 psrr startup-mismatch icmr thd-sweep trim-table \
        model-spectra model-offset layout-png usage-notes

all: gds model sim

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Targets run in the calling Python when it has every package of
# requirements.txt, and otherwise in a virtual environment of the project's
# own, built on first use. Its bin/ then leads PATH, so the post scripts that
# signoff starts as python3 find the same packages.

HAVE_REQUIREMENTS := $(shell python3 -c "import importlib.metadata as m, re; [m.version(re.split('[^A-Za-z0-9_.-]', l.strip())[0]) for l in open('requirements.txt') if l.strip()[:1].isalnum()]" 2>/dev/null && echo yes)

ifeq ($(HAVE_REQUIREMENTS),yes)
PYTHON     := python3
ENV        :=
else
VENV       := $(CURDIR)/.venv
PYTHON     := $(VENV)/bin/python3
ENV        := $(VENV)/requirements.txt
export PATH := $(VENV)/bin:$(PATH)
endif

$(CURDIR)/.venv/requirements.txt: requirements.txt
	python3 -m venv $(CURDIR)/.venv
	$(CURDIR)/.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

venv: $(ENV)

# ------------------------------------------------------------------------------
# Block layouts
# ------------------------------------------------------------------------------
# The kit's PCells run in KLayout's Python, the assembly in gdstk. The PCell
# library writes and deletes fixed-name files in the temp directory when it is
# imported, so each block's run gets a temp directory of its own: two blocks
# built at once would otherwise delete each other's files.

BLOCKS     := opamp bias bias4 trimcap aafnet aafnet4

gds: $(foreach block,$(BLOCKS),gds-$(block))

gds-%: $(ENV)
	@rm -rf build/tmp/$* && mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) layout/devices.py $*
	$(PYTHON) layout/$*.py

# The ratio bench of aafnet4 takes its design ratios from the unit counts.
gds-aafnet4: benches/resistors4_units.inc

benches/resistors4_units.inc: cells/aafnet4.spice benches/resistors4_units.py $(ENV)
	$(PYTHON) benches/resistors4_units.py

# aafnet4's extraction with its sub-femtofarad couplings grounded, which
# signoff/aaf4.toml simulates
extract-aafnet4: gds-aafnet4
	$(SIGNOFF) extract signoff/aafnet4.toml aafnet4
	$(PYTHON) layout/ground_couplings.py build/extracted/aafnet4.spice build/extracted/aafnet4_grounded.spice

layout-png: gds
	$(PYTHON_EXE) layout/png.py

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: build/model/aaf.osdi build/model/aaf4.osdi

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Filter at typical
# ------------------------------------------------------------------------------

sim: gds model extract-aafnet4
	$(SIGNOFF) sim signoff/aaf.toml cutoff --corner typ
	$(SIGNOFF) sim signoff/aaf.toml function --corner typ
	$(SIGNOFF) sim signoff/aaf4.toml cutoff --corner typ

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest: $(ENV)
	$(PYTHON) -m pytest -q tests

# Both filters run at once, aaf4, whose runs are the longer, first and on
# more cores. The block configurations follow one another on one core beside
# them, the op-amp's first, since it is the longest. Every log is printed
# after all have ended.
FILTERS    := signoff/aaf4.toml signoff/aaf.toml
BESIDE     := signoff/opamp.toml $(filter-out $(FILTERS) signoff/opamp.toml,$(CONFIGS))
JOBS_aaf4  := 5
JOBS_aaf   := 3

define signoff_run
start=$$(date +%s); $(SIGNOFF) run $(1) -j $(2) > build/logs/$$(basename $(1) .toml).log 2>&1; \
echo $$? > build/logs/$$(basename $(1) .toml).rc; \
echo "$$(basename $(1) .toml): $$(( $$(date +%s) - start )) s" > build/logs/$$(basename $(1) .toml).time
endef

signoff: gds model extract-aafnet4
	@mkdir -p build/logs
	@( $(call signoff_run,signoff/aaf4.toml,$(JOBS_aaf4)) ) & \
	( $(call signoff_run,signoff/aaf.toml,$(JOBS_aaf)) ) & \
	( for config in $(BESIDE); do $(call signoff_run,$$config,1); done ) & \
	wait; \
	status=0; \
	for config in $(FILTERS) $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config ($$(cat build/logs/$$name.time))"; \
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

# node sets of both filters from their operating points at the four corners
nodesets: gds model extract-aafnet4
	$(PYTHON) benches/nodesets.py --signoff $(SIGNOFF) --jobs 4

survey: model
	$(PYTHON) records/survey.py --signoff $(SIGNOFF) --config benches/aids.toml

crossings: gds model
	$(PYTHON) records/crossings.py --signoff $(SIGNOFF) --config benches/aids.toml --jobs 6

# aaf4's response and loops at its two crossings of benches/aids4.toml
crossings4: gds model extract-aafnet4
	$(PYTHON) records/crossings.py --signoff $(SIGNOFF) --config benches/aids4.toml --rows signoff/aaf4.toml \
	  --out build/crossings4 --target crossings4 --jobs 4 cutoff stability

# supply rejection of both filters, nominal and three mismatch samples, at typ
psrr: gds model extract-aafnet4
	$(SIGNOFF) sim benches/aids.toml psrr --corner typ -j 4 --out build/psrr/aaf
	$(SIGNOFF) sim benches/aids4.toml psrr --corner typ -j 4 --out build/psrr/aaf4
	$(PYTHON) records/aid_record.py doc/psrr.md "Supply rejection" psrr aaf=build/psrr/aaf aaf4=build/psrr/aaf4

# start-up of both filters from 0 V at slow_cold, ten mismatch samples
startup-mismatch: gds model extract-aafnet4
	$(SIGNOFF) sim benches/aids.toml startup --corner slow_cold -j 5 --out build/startup_mismatch/aaf
	$(SIGNOFF) sim benches/aids4.toml startup --corner slow_cold -j 5 --out build/startup_mismatch/aaf4
	$(PYTHON) records/aid_record.py doc/startup_mismatch.md "Start-up under mismatch" startup-mismatch \
	  aaf=build/startup_mismatch/aaf aaf4=build/startup_mismatch/aaf4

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

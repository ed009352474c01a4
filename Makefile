# Pohvim build and verification

SHELL := /bin/bash
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python

# Put the project's environment first, so that the benches' python3 is the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SPICEINIT := build/spice/.spiceinit
PYDEPS := build/python.stamp
NGSPICE := SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b
CHAR_DECKS := benches/char_hbt.sp benches/char_mos.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Run one signoff job a core. Eight dc runs at once took 73 s on 8 cores where two waves of four took
# 128 s, and twenty core-bench runs took 32 s at -j 8 against 48 s at -j 6.
JOBS ?= $(shell nproc)

include layout/Makefile.inc

.PHONY: all build rtl tables trim trim-schematic test pytest signoff clean gain-law crossings model-records datasheet-plots flow mismatch-ends qaf-study modes low-codes mode-plots

all: build

build: rtl $(SPICEINIT) $(PYDEPS) layout

rtl: build/rtl/pvs_decoder.vvp

build/rtl/pvs_decoder.vvp: rtl/pvs_decoder.sv rtl/clock_gate_model.sv rtl/pvs_reset_table.svh
	mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/pvs_decoder.sv rtl/clock_gate_model.sv

rtl/pvs_reset_table.svh: pohvim/codes.py | $(PYDEPS)
	$(PYTHON) -m pohvim.codes > $@

# Install the packages in an environment of the project's own, since a stock Python may refuse a system-wide install
$(PYDEPS): requirements.txt
	mkdir -p build
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(SPICEINIT):
	mkdir -p build/spice
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $@
	echo "set num_threads=1" >> $@

tables: $(SPICEINIT)
	mkdir -p build/tables
	for deck in $(CHAR_DECKS); do \
	  echo "characterising $$deck"; \
	  $(NGSPICE) $$deck > build/tables/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	  $(PYTHON) tools/tables.py $$deck build/tables/$$(basename $$deck .sp).log tables || exit 1; \
	done

# Trim the extracted RF path at typical through signoff, as CI runs it, and print the table
TRIM_RUNS := build/trim
trim: build
	signoff sim signoff/pohvim.toml trim --corner typ --samples 0 --out $(TRIM_RUNS)
	@echo "trim: table of the extracted RF path at typical, $(TRIM_RUNS)/spec/trim/typ/table.hex"
	$(PYTHON) -m pohvim.trim --show $(TRIM_RUNS)/spec/trim/typ/table.hex

# Trim the schematics of the match, filter and core instead, for comparison only
trim-schematic: build
	signoff sim signoff/pohvim.toml trim --corner typ --samples 0 --schematic --out build/trim_schematic
	@echo "trim: table of the schematic RF path at typical, not the datasheet's circuit"
	$(PYTHON) -m pohvim.trim --show build/trim_schematic/spec/trim/typ/table.hex

gain-law: build
	PYTHONPATH=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) tools/gain_law.py --process ss

crossings: build
	$(PYTHON) tools/crossings.py -j $(JOBS) $(CROSSING_BENCHES)

# Take the decoder through the stock OpenROAD flow and time it at the slow and fast corners
flow: rtl
	flow/run.sh build/flow

# Run the model bench at every corner and keep what it found, failures too
MODEL_RUNS := build/model_records
model-records: build
	signoff sim signoff/pohvim.toml model -j 5 --out $(MODEL_RUNS) || echo "model records: a row failed; the records keep it"
	mkdir -p doc/records
	PYTHONPATH=$(CURDIR) $(PYTHON) tools/model_records.py sweep $(MODEL_RUNS) doc/records/model_sweep.txt
	PYTHONPATH=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) tools/model_records.py mismatch $(MODEL_RUNS) doc/records/model_mismatch.txt --jobs $(JOBS)
	PYTHONPATH=$(CURDIR) $(PYTHON) tools/model_records.py table $(MODEL_RUNS) tests/cases/logic_table.hex

# Compare today's filter with the first-order variant at the five corners and keep the record
qaf-study: build
	$(PYTHON) tools/qaf_study.py -j 4

# Trim mismatch samples at slow_hot and fast_cold, hold the table there and keep what they gave, failures too
mismatch-ends: build
	$(PYTHON) tools/mismatch_ends.py $(JOBS) || echo "mismatch ends: a run failed; the record keeps it"

# Hold the sub-band tables and taper steps at the five corners on transistors and keep the record, failures too
modes: build
	PYTHONPATH=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) tools/modes.py -j $(JOBS) || echo "modes: a run failed; the record keeps it"

# Simulate every code 0 to 24 at typical and slow_hot and compare the trim's two interpolations there
low-codes: build
	PYTHONPATH=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) tools/low_codes.py

# Plot the datasheet's curves from a five-corner trim run and the model records
DATASHEET_RUNS := build/datasheet_runs
datasheet-plots: build
	signoff sim signoff/pohvim.toml trim --samples 0 -j 5 --out $(DATASHEET_RUNS)
	PYTHONPATH=$(CURDIR) $(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS)

# Plot the sub-band and taper modes from the model records' runs and the mode record
mode-plots: $(PYDEPS)
	PYTHONPATH=$(CURDIR) SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) tools/mode_plots.py $(MODEL_RUNS)

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

# Judge the drawn blocks' small configurations beside the macro's, which sets the length of the run
BLOCK_CONFIGS := $(filter-out signoff/pohvim.toml,$(CONFIGS))
BLOCK_JOBS ?= 2

signoff: build
	mkdir -p build/signoff
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=build/signoff/$$(basename $$config .toml); rm -f $$name.status; \
	  (signoff run -j $(BLOCK_JOBS) $$config > $$name.log 2>&1; echo $$? > $$name.status) & \
	done; \
	echo "signoff run signoff/pohvim.toml"; \
	signoff run -j $(JOBS) signoff/pohvim.toml || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "signoff run $$config"; \
	  name=build/signoff/$$(basename $$config .toml); \
	  cat $$name.log; \
	  [ "$$(cat $$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: build pytest signoff

clean:
	rm -rf build

# Pohvim build and verification

SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SPICEINIT := build/spice/.spiceinit
NGSPICE := SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b
CHAR_DECKS := benches/char_hbt.sp benches/char_mos.sp

.PHONY: all tables trim test clean

all: tables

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

clean:
	rm -rf build

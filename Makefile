# Quadrature LO macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all main test unit layout signoff pending sim mismatch mismatch-quad mismatch-band clean spread crossed unit-mismatch extract

all: main

# Whole chain at typical, printing its figures
main: layout
	signoff sim signoff/ringlo.toml chain --corner tt

# Unit tests, then sign-off of every configuration
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

# Drawn core from its generator script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_core.tcl </dev/null

# Extracted core for the model's own runs, which build their corners' decks themselves
extract: layout
	signoff extract signoff/lo_core.toml lo_core

signoff: extract
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "cpu: %U s user, %S s system, %e s wall" signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# One bench at one corner: make sim BENCH=band CORNER=ss_cold
sim: layout
	signoff sim signoff/ringlo.toml $(BENCH) --corner $(CORNER)

# Mismatch spread at typical, outside CI: make mismatch JOBS=3 MISMATCH_OUT=/tmp/ringlo_mismatch
JOBS ?= 3
MISMATCH_OUT ?= build/mismatch

mismatch: mismatch-quad mismatch-band

# Run each bench into its own folder, then read every sample's figures
# Ignore the exit status of signoff, which is non-zero whenever a sample misses a row.
# The statistics fail on their own when a sample printed no figure.
mismatch-quad:
	@echo "== quad, 50 samples at tt"
	-signoff sim signoff/ringlo.toml quad --corner tt --samples 50 -j $(JOBS) --out $(MISMATCH_OUT)/quad
	$(PYTHON) -m lomeas.mismatch $(MISMATCH_OUT)/quad quad iq_signed_deg:abs

mismatch-band:
	@echo "== band, 20 samples at tt"
	-signoff sim signoff/ringlo.toml band --corner tt --samples 20 -j $(JOBS) --out $(MISMATCH_OUT)/band
	$(PYTHON) -m lomeas.mismatch $(MISMATCH_OUT)/band band step_min_mhz:min overlap_min_pct:min

clean:
	rm -rf build spec

# Spread breakdown, one factor at a time, outside CI
spread: extract
	$(PYTHON) studies/spread.py

# Thermometer and binary banks under the kit's unit mismatch, outside CI
unit-mismatch: extract
	$(PYTHON) studies/unit_mismatch.py

# Crossed corners, outside CI
crossed: layout
	signoff sim studies/crossed.toml v2i_dc v2i_loop startup chain idle -j 4 --out build/crossed

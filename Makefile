# aucal-expo: build, run and sign off the exposure channel.
#
#   make          build the calibration logic for co-simulation (build/cosim/)
#   make typ      the channel at 1.8 V and 27 C with 1, 3 and 10 nA: trim code,
#                 cycles to lock and crossing times (schematic, tt)
#   make test     build from source, run the measurement code's tests, run
#                 `signoff run` whole on each configuration in signoff/, and print
#                 signoff/pending
#   make lint     lint and synthesise the calibration logic
#   make crossings  each block's shortest bench at eight corners beyond the
#                 specification's (outside CI); writes doc/crossings.md
#   make layout   draw the comparator core (build/gds/), print its area and the input
#                 pair's centroids, extract it with signoff (capacitance only,
#                 build/extracted/), print the wiring on its inner nodes and render
#                 doc/comparator_layout.png
#   make clean    remove build/
#
# Needs ngspice 45 (with XSPICE d_cosim and vlnggen), Verilator, Yosys, python3 with
# numpy, scipy and pytest, and `signoff` (the project's sign-off tool) on PATH; the layout
# needs a Python with the klayout module (LAYOUT_PYTHON, default $PYTHON_EXE).

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test pytest signoff pending crossings layout clean

all: cosim

include rtl/Makefile.inc

typ: cosim
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

crossings: cosim layout
	$(SIGNOFF) run crossings/crossings.toml || true
	$(PYTHON) tools/crossings_table.py crossings/crossings.toml build/signoff/crossings doc/crossings.md
	@cat doc/crossings.md
layout: build/gds/comparator.gds doc/comparator_layout.png
	@$(LAYOUT_PYTHON) -c "import klayout.db as k; l = k.Layout(); l.read('$<'); b = l.top_cell().dbbox(); \
	  print(f'comparator: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2')"
	@cat build/gds/comparator_pair.txt
	$(SIGNOFF) extract signoff/comparator.toml comparator
	$(PYTHON) tools/netcap.py build/extracted/comparator.spice dip din outp outn s inp inn nt m mn

build/gds/comparator.gds build/gds/comparator_pair.txt &: layout/comparator.py cells/comparator.spice
	$(LAYOUT_PYTHON) layout/comparator.py

doc/comparator_layout.png: build/gds/comparator.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@ 640

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: cosim lint pytest signoff pending

clean:
	rm -rf build

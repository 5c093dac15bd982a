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
#   make clean    remove build/
#
# Needs ngspice 45 (with XSPICE d_cosim and vlnggen), Verilator, Yosys, python3 with
# numpy, scipy and pytest, and `signoff` (the project's sign-off tool) on PATH.

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test pytest signoff pending crossings clean

all: cosim

include rtl/Makefile.inc

typ: cosim
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

crossings: cosim
	$(SIGNOFF) run crossings/crossings.toml || true
	$(PYTHON) tools/crossings_table.py crossings/crossings.toml build/signoff/crossings doc/crossings.md
	@cat doc/crossings.md

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: cosim lint pytest signoff pending

clean:
	rm -rf build

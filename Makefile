# aucal-expo: build, simulate and sign off the exposure channel (targets: README.md, Use).

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test pytest signoff pending crossings layout logic flow model clean

all: cosim

include rtl/Makefile.inc

# the deck's progress lines are shown live from its run log
TYP_OUT := build/typ
typ: cosim build/gds/comparator.gds
	@rm -rf $(TYP_OUT); mkdir -p build; \
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt --out $(TYP_OUT) > $(TYP_OUT).log 2>&1 & pid=$$!; \
	tail -F --pid=$$pid $(TYP_OUT)/spec/channel/tt/run.log 2>/dev/null | grep --line-buffered '^progress:'; \
	wait $$pid; rc=$$?; cat $(TYP_OUT).log; exit $$rc

# the model bench at the three corners, its progress live; then its tables
MODEL_OUT := build/model
MODEL_CORNERS := tt,slow_cold,fast_hot
model: cosim build/gds/comparator.gds
	@rm -rf $(MODEL_OUT); mkdir -p build; \
	$(SIGNOFF) sim signoff/channel.toml model --corner $(MODEL_CORNERS) \
	  -j 3 --out $(MODEL_OUT) > $(MODEL_OUT).log 2>&1 & pid=$$!; \
	tail -F --pid=$$pid $(foreach c,$(subst $(comma), ,$(MODEL_CORNERS)),$(MODEL_OUT)/spec/model/$(c)/command.log) \
	  2>/dev/null | grep --line-buffered '^progress:\|^==>'; \
	wait $$pid; rc=$$?; cat $(MODEL_OUT).log; [ $$rc = 0 ] || exit $$rc; \
	$(PYTHON) tools/model_table.py $(MODEL_OUT) $(MODEL_CORNERS)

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

logic:
	$(PYTHON) -m aucal.rtlbench logic
	$(PYTHON) -m aucal.rtlbench reset

flow:
	bash flow/flow.sh

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# the datasheet's plots from make corners and the model bench's runs; simulates nothing
DATASHEET_RUNS ?= build/corners
DATASHEET_MODEL ?= build/model
.PHONY: datasheet
datasheet:
	@for d in $(DATASHEET_RUNS) $(DATASHEET_MODEL); do \
	  test -d $$d/spec || { echo "datasheet: no run folder $$d/spec (make corners and the model bench write it)"; exit 1; }; \
	done
	$(PYTHON) tools/datasheet_plots.py --channel $(DATASHEET_RUNS) --cal $(DATASHEET_RUNS) \
	  --trim $(DATASHEET_RUNS) --model $(DATASHEET_MODEL)

test: cosim lint pytest signoff pending

clean:
	rm -rf build

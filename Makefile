# aucal-expo: build, simulate and sign off the exposure channel (targets: README.md, Use).

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
comma := ,
# the three corners of the specification, for the make targets that run them all
CORNERS := tt,slow_cold,fast_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test pytest signoff pending crossings corners threshold_line drift powerup model \
	datasheet layout logic flow clean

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
model: cosim build/gds/comparator.gds
	@rm -rf $(MODEL_OUT); mkdir -p build; git rev-parse --short HEAD > $(MODEL_OUT).commit; \
	$(SIGNOFF) sim signoff/channel.toml model --corner $(CORNERS) \
	  -j 3 --out $(MODEL_OUT) > $(MODEL_OUT).log 2>&1 & pid=$$!; \
	tail -F --pid=$$pid $(foreach c,$(subst $(comma), ,$(CORNERS)),$(MODEL_OUT)/spec/model/$(c)/command.log) \
	  2>/dev/null | grep --line-buffered '^progress:\|^==>'; \
	wait $$pid; rc=$$?; cat $(MODEL_OUT).log; [ $$rc = 0 ] || exit $$rc; \
	$(PYTHON) tools/model_table.py $(MODEL_OUT) $(CORNERS)

# the commit and uncommitted changes a run starts from, for the generated docs
RUN_COMMIT = { git rev-parse --short HEAD && git status --porcelain --untracked-files=no; }

# process, supply and temperature corners and fixed-seed mismatch (doc/corners.md):
# two signoff calls, since --at sets cal_before in every deck named. signoff's exit
# code reports missed rows too: the table fails on a failed run or a missing figure.
CORNERS_OUT := build/corners
corners: cosim layout
	@rm -rf $(CORNERS_OUT); mkdir -p $(CORNERS_OUT); $(RUN_COMMIT) > $(CORNERS_OUT)/commit.txt; \
	{ $(SIGNOFF) sim signoff/channel.toml channel trim --corner $(CORNERS) \
	    --out $(CORNERS_OUT)/channel_trim -j 3 > $(CORNERS_OUT)/channel_trim.log 2>&1; \
	  echo "signoff sim channel trim: exit $$?" >> $(CORNERS_OUT)/channel_trim.log; \
	  $(SIGNOFF) sim signoff/channel.toml cal --corner $(CORNERS) --at cal_before=1 \
	    --out $(CORNERS_OUT)/cal -j 3 > $(CORNERS_OUT)/cal.log 2>&1; \
	  echo "signoff sim cal: exit $$?" >> $(CORNERS_OUT)/cal.log; } & pid=$$!; \
	bash tools/runs_progress.sh $$pid $(CORNERS_OUT) \
	  'offset_(before|after)_mV|trim_code|t_cross_1nA_us|lsb_mV|dnl_lsb'; \
	wait $$pid; cat $(CORNERS_OUT)/channel_trim.log $(CORNERS_OUT)/cal.log; \
	$(PYTHON) tools/corners_table.py --command "make corners" \
	  --commit-file $(CORNERS_OUT)/commit.txt doc/corners.md \
	  $(CORNERS_OUT)/channel_trim $(CORNERS_OUT)/cal

# review R16: the cal bench with its threshold source at 1, 4 and 16 x 10 kohm
# (doc/threshold_line.md; outside CI). Six seeds hold the largest and the least
# offset after calibration of the ten at two of the three corners (make corners).
THRESHOLD_OUT := build/threshold_line
THRESHOLD_SEEDS := 6
THRESHOLD_MARGIN := 0.5
THRESHOLD_WHY := the unrun seeds 7 to 10 (at 10 kohm up to 0.16 mV above the worst of seeds \
  1 to 6, tt seed 9, doc/corners.md), the spread of the shift over the seeds and the \
  fine ramp's 0.1 mV a clock
threshold_line: cosim layout
	@rm -rf $(THRESHOLD_OUT); mkdir -p $(THRESHOLD_OUT); $(RUN_COMMIT) > $(THRESHOLD_OUT).commit; \
	$(SIGNOFF) sim signoff/channel.toml cal --corner $(CORNERS) --at rth=10k,40k,160k \
	  --samples $(THRESHOLD_SEEDS) --out $(THRESHOLD_OUT) -j 3 > $(THRESHOLD_OUT).log 2>&1 & pid=$$!; \
	bash tools/runs_progress.sh $$pid $(THRESHOLD_OUT) 'offset_after_signed_mV|cal_vs_op_mV|trim_code'; \
	wait $$pid; echo "signoff sim cal: exit $$?" >> $(THRESHOLD_OUT).log; cat $(THRESHOLD_OUT).log; \
	$(PYTHON) tools/threshold_table.py --command "make threshold_line" \
	  --commit-file $(THRESHOLD_OUT).commit --seeds $(THRESHOLD_SEEDS) \
	  --margin $(THRESHOLD_MARGIN) --margin-why "$(THRESHOLD_WHY)" doc/threshold_line.md $(THRESHOLD_OUT)

# review R15: offset at held codes 44, 64, 84 over -40, 27, 85 C (doc/drift.md)
DRIFT_OUT := build/drift
drift: layout
	@rm -rf $(DRIFT_OUT); mkdir -p build; $(RUN_COMMIT) > $(DRIFT_OUT).commit; \
	$(SIGNOFF) sim signoff/channel.toml drift --corner $(CORNERS) --out $(DRIFT_OUT) -j 3 \
	  > $(DRIFT_OUT).log 2>&1 & pid=$$!; \
	bash tools/runs_progress.sh $$pid $(DRIFT_OUT) 'drift_code(44|64|84)_uV_per_K'; \
	wait $$pid; rc=$$?; cat $(DRIFT_OUT).log $(DRIFT_OUT).commit; \
	for c in tt slow_cold fast_hot; do echo "== drift at $$c"; \
	  grep -E '^(col_reset|lsb_mid|vos_code|drift_code|shift_code)\w* = ' \
	    $(DRIFT_OUT)/spec/drift/$$c/run.log || { echo "drift at $$c: no figures"; rc=1; }; \
	done; exit $$rc

# the start-up wait (doc/datasheet.md, Use): the channel from a 100 ns supply ramp, rst_n
# released POWERUP_WAIT us after vdd is up (a comma list sweeps), its code against a
# calibration with a settled bias in the same run, 10 seeds at tt; outside CI
POWERUP_OUT := build/powerup
POWERUP_WAIT := 10
POWERUP_CORNER := tt
powerup: cosim layout
	@rm -rf $(POWERUP_OUT); mkdir -p build; $(RUN_COMMIT) > $(POWERUP_OUT).commit; \
	$(SIGNOFF) sim powerup/powerup.toml powerup --corner $(POWERUP_CORNER) \
	  --at wait_us=$(POWERUP_WAIT) --out $(POWERUP_OUT) -j 5 > $(POWERUP_OUT).log 2>&1 & pid=$$!; \
	bash tools/runs_progress.sh $$pid $(POWERUP_OUT) 'trim_code|trim_code_settled|vbp_error_mV'; \
	wait $$pid; rc=$$?; cat $(POWERUP_OUT).log $(POWERUP_OUT).commit; exit $$rc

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

# the datasheet's plots from make corners' and make model's runs; simulates nothing
DATASHEET_CORNERS ?= $(CORNERS_OUT)
DATASHEET_MODEL ?= $(MODEL_OUT)
datasheet:
	@for d in $(DATASHEET_CORNERS)/channel_trim $(DATASHEET_CORNERS)/cal $(DATASHEET_MODEL); do \
	  test -d $$d/spec || { echo "datasheet: no run folder $$d/spec (make corners and make model write them)"; exit 1; }; \
	done
	$(PYTHON) tools/datasheet_plots.py --channel $(DATASHEET_CORNERS)/channel_trim \
	  --cal $(DATASHEET_CORNERS)/cal --cal-at cal_before_1.0 --trim $(DATASHEET_CORNERS)/channel_trim \
	  --model $(DATASHEET_MODEL) \
	  --label "make corners at $$(head -1 $(DATASHEET_CORNERS)/commit.txt), make model at $$(cat $(DATASHEET_MODEL).commit)"

test: cosim lint pytest signoff pending

clean:
	rm -rf build

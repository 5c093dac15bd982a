# rtl/Makefile.inc: the calibration logic's cosim and lint rules (doc/logic.md)

RTL_CAL_SRC   := rtl/aucal_cal.sv rtl/aucal_cal_pick.sv
RTL_COSIM_SRC := $(RTL_CAL_SRC) rtl/aucal_cal_cosim.sv
COSIM_DIR     := build/cosim
COSIM_SO      := $(COSIM_DIR)/aucal_cal_cosim.so

.PHONY: cosim lint lint-verilator lint-yosys

cosim: $(COSIM_SO)

# with .sv sources vlnggen writes ".so" in the current folder: own folder, renamed;
# emptied first, since ngspice exits 0 on a failed build (test -f catches it)
$(COSIM_SO): $(RTL_COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module aucal_cal_cosim \
	    $(abspath $(RTL_COSIM_SRC)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: vlnggen produced no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

lint: lint-verilator lint-yosys

lint-verilator:
	verilator --lint-only -Wall --top-module aucal_cal $(RTL_CAL_SRC)
	verilator --lint-only -Wall --top-module aucal_cal_cosim $(RTL_COSIM_SRC)

# abc hangs when TERM is unset or dumb and TMPDIR is long.
lint-yosys:
	TMPDIR=/tmp TERM=xterm yosys -q -p "read_slang $(RTL_CAL_SRC); synth -top aucal_cal; \
	    check -assert; tee -o /dev/stdout stat"

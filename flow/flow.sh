#!/usr/bin/env bash
# aucal_cal through the stock OpenROAD flow (ORFS, sky130hd); prints the flow's figures.
set -euo pipefail
root=$(pwd)
work=build/flow
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:?flow: FLOW_HOME is not set}/Makefile" ] || { echo "flow: no ORFS at $FLOW_HOME" >&2; exit 1; }

export TMPDIR=/tmp TERM=xterm
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root"
      WORK_HOME="$root/$work" NUM_CORES=2)
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: ORFS failed" >&2; exit 1; }

# the results folder and the corners' Liberty as the flow set them
var() {
  local v
  v=$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$v" ] || { echo "flow: ORFS gives no $1" >&2; exit 1; }
  echo "$v"
}
RESULTS_DIR=$(var RESULTS_DIR)
SLOW_LIB_FILES=$(var SLOW_LIB_FILES)
FAST_LIB_FILES=$(var FAST_LIB_FILES)
export RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC="$root/flow/aucal_cal.sdc"
openroad -no_init -no_splash -exit -threads 2 flow/figures.tcl > "$work/figures.log" 2>&1 \
  || { cat "$work/figures.log"; echo "flow: figures.tcl failed" >&2; exit 1; }
python3 -m aucal.flow "$work" "$work/figures.log"

# aucal_cal: worst setup and hold slack of the final layout at each corner, and its area.
# Environment: RESULTS_DIR, SLOW_LIB_FILES, FAST_LIB_FILES, SDC (set by flow/flow.sh).
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# setup and recovery (max), hold and removal (min), in ns
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  puts [format "slack %s %.4f %.4f" $corner $setup $hold]
}
puts [format "electrical %d" [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count]}]]
puts "end"

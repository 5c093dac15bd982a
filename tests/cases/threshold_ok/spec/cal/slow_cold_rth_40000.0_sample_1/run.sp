* run at a corner
.param MC_MM_SWITCH=0
.param corner_factor=1
.include ../../../kit/parameters_cap_high.spice
.temp 27

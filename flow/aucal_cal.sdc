# aucal_cal: 50 MHz channel clock; every register on its falling edge.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5 % derate, early and late, cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# cmp: output latch, 1 to 8 ns after the evaluating (rising) edge (R7)
set_input_delay -clock clk -max 8.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# trim buses: settled within 5 ns of the falling edge, before the next evaluation
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n (asynchronous, synchronised) and cal_en (static): a bound, no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n cal_en}]
set_false_path -hold -from [get_ports {rst_n cal_en}]

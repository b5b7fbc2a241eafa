current_design sram_wake_seq

set clock_period 20.0
create_clock -name clkao -period $clock_period [get_ports clkao]
set_clock_uncertainty 0.25 [get_clocks clkao]

# SLEEP and RST_N come from always-on logic clocked by CLKAO
set_input_delay -max [expr {0.3 * $clock_period}] -clock clkao [get_ports {sleep rst_n}]
set_input_delay -min 0.0 -clock clkao [get_ports {sleep rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sleep rst_n}]

# Outputs drive the VDDAO buffers in front of the analog blocks
set_output_delay -max [expr {0.2 * $clock_period}] -clock clkao [all_outputs]
set_output_delay -min 0.0 -clock clkao [all_outputs]
set_load 0.02 [all_outputs]

# 5% on every cell and wire delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

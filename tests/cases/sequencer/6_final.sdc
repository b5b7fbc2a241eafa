current_design sram_wake_seq
create_clock -name clkao -period 20.0000 [get_ports {clkao}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

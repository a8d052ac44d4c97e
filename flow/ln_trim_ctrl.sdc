# CLOCK
# The 64 kHz chopper clock

create_clock -name clk -period 15625 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 5.0 [get_ports {TRIM[*] TRIM_LOAD RST_N}]
set_input_delay -clock clk -min 0.0 [get_ports {TRIM[*] TRIM_LOAD RST_N}]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# TRIM_LOAD and RST_N are asynchronous and each meets its own synchroniser,
# so they keep a bound on their wire and no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {TRIM_LOAD RST_N}]
set_false_path -hold -from [get_ports {TRIM_LOAD RST_N}]

# DERATE

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

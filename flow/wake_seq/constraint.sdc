current_design wake_seq

# CLOCK
# 100 MHz, the pin table's fastest clock, with its shortest high time of 4 ns.
create_clock -name CLK -period 10 -waveform {0 4} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# The outputs go to the header, footer and clamp gate drivers and to the READY latch of the input stage, which
# closes at the next CLK rising edge. Their 4 ns budget covers the wire across the macro, that latch's setup
# and the clock path into the input stage. The 0.3 ns hold budget is that latch's clock lagging the CLK pin.
set_output_delay -max 4.0 -clock CLK [all_outputs]
set_output_delay -min -0.3 -clock CLK [all_outputs]

# ASYNCHRONOUS INPUTS
# WAKE and RST_N have no timing to CLK. WAKE reaches the synchronizer, the clock gate and the weak header and
# footer outputs, RST_N the register resets. Each path is bounded to well inside one period and has no hold check.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports {WAKE RST_N}]
set_false_path -hold -from [get_ports {WAKE RST_N}]

# A bound that ends at an output also counts that output's 4 ns budget, so 7 ns leaves the same 3 ns inside.
set_max_delay 7.0 -ignore_clock_latency -from [get_ports WAKE] -to [get_ports {WEAK_ON FOOT_ON}]

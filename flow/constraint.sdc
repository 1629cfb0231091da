# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]

# DRIVE AND LOAD
# 20 fF stands for the input inverter of an analog block, or an output pin, with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR
# sar_comp decides within 25 ns of the rising edge that fires it, and comp is taken on the falling edge.
set_input_delay -clock clk -max 25 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# OUTPUTS
# The DAC settles in the last 28 ns before the rising edge, so falling-edge outputs get 3.25 ns.
set_output_delay -clock clk -max 28 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The trim moves only at the falling edge in cycle 31 and is used once PHI1E falls in cycle 3,
# so its outputs get one more cycle.
set trim [get_ports {trim_p[*] trim_n[*]}]
set_multicycle_path -setup 2 -to $trim
set_multicycle_path -hold 1 -to $trim

# ASYNCHRONOUS INPUTS
# Each enters a synchronizer or the asynchronous reset, so only a route bound of 5 ns (a twelfth
# of the period) is kept.
set asynchronous [get_ports {rst_n pwr_en test lut_sel[*]}]
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

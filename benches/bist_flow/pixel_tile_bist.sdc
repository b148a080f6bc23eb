current_design pixel_tile_bist

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# FUNCTIONAL AND TILE PINS
set functional [get_ports {func_*}]
set_input_delay -clock clk -max 1.5 $functional
set_input_delay -clock clk -min 0.2 $functional
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# q is sampled 5 ns after the sae edge that launches it, within one clock of its own
set_input_delay -clock clk -max 2.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {q[*]}]

# ASYNCHRONOUS INPUTS
# bist_start enters a two-flop synchroniser; only its wire length is bounded
set_input_delay -clock clk 0.0 [get_ports bist_start]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports bist_start]
set_false_path -hold -from [get_ports bist_start]

# rst_n is released by the tester between clock edges
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

current_design cal_ctrl

# CLOCKS
create_clock -name clk -period 0.8 [get_ports clk]

# The divided clock is declared on the divider's output and reaches the SAR through the clock
# gate, so the gate's enable gets its setup and hold checks against it. Declared on the gate's
# output instead, it would leave the enable latch without a clock.
set divider_pin [get_pins -of_objects [get_nets clk_div] -filter "direction == output"]
create_generated_clock -name clk_div -source [get_ports clk] -divide_by 2 $divider_pin

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# dout comes from the slicer's latch after a delay that grows without bound as the input
# vanishes, so it is synchronised by two flops and only its wire is bounded. rst_n is released
# through the reset synchroniser, so it gets the same treatment.
set async_inputs [get_ports {dout rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 0.8 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# RESET RELEASE
# The synchronised reset holds the divider low until it is released, so the divided clock never
# rises on the clk edge that releases it: its removal checks against that edge are false.
set reset_sync_pin [get_pins -of_objects [get_nets rst_sync_n] -filter "direction == output"]
set_false_path -hold -from [get_cells -of_objects $reset_sync_pin] -to [get_clocks clk_div]

# OUTPUTS
# The controls drive analog switches and the DAC, which are given wait cycles to settle, so each
# output is held to one divided cycle only.
set outputs [all_outputs]
set_output_delay -max 0 -clock clk_div $outputs
set_output_delay -min 0 -clock clk_div $outputs
set_load 0.005 $outputs

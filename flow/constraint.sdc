current_design sequencer

# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# slot, rst_n and holes come from the board, comp from the channel's discriminator.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 40 $inputs
set_input_delay -clock clk -min 2 $inputs

# OUTPUTS
# Every output drives a switch driver in the analog core.
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock clk -max 40 $outputs
set_output_delay -clock clk -min 0 $outputs

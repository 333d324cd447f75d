# Sequencer timing constraints

current_design sequencer

# Define the 20 MHz clock
create_clock -name clk -period 50.0 [get_ports clk]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a small buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Load each output with a buf_8 input and its wire
set_load 0.02 [all_outputs]

# Budget a fifth of the period outside
set_input_delay 10.0 -clock clk [get_ports rst_n]
set_output_delay 10.0 -clock clk [all_outputs]

# Leave the pins that pass a synchroniser untimed
set_false_path -from [get_ports {fast first_row[*] last_row[*]}]

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
# cmp settles within about 100 ns of the strobe; retain is static around enable.
set_input_delay -max 200 -clock clk [get_ports {cmp retain}]
set_input_delay -min 5 -clock clk [get_ports {cmp retain}]
set_output_delay 200 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# ASYNCHRONOUS CONTROLS
# en and rst_n clear the registers asynchronously. Their release reaches en_meta
# first, and every other register keeps its reset value until en_synced rises,
# so recovery and removal from these ports are not timed. range changes at any
# time and has a synchroniser of its own.
set_false_path -from [get_ports {en rst_n range}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cal_fsm constraints

current_design cal_fsm

# Set the macro clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set pins [get_ports {rst_n code_sel code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the inputs
# resolved comes from the replica amplifier, which decides within the
# 4.0 ns read access; its earliest change is after the fastest wordline.
# The pins and rst_n are launched by the user's flops on the same clock.
set_input_delay -clock clk -max 4.0 [get_ports resolved]
set_input_delay -clock clk -min 1.0 [get_ports resolved]
set_input_delay -clock clk -max 3.0 $pins
set_input_delay -clock clk -min 0.2 $pins

# Budget the outputs
# code_eff, cal_req and busy feed the delay line and the timing block's
# flops, the calibration flags go to the user; each keeps 3 ns.
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

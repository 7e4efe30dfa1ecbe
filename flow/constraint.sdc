# Wake-up sequencer constraints

# 50 MHz clock shared with the macro
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The user's always-on flops launch their outputs between 0.5 and 2 ns
# after the edge, as the benches' stimuli do.
set user_inputs [get_ports {user_ce user_we user_a[*] user_d[*] user_pd reset_n}]
set_input_delay -max 2.0 -clock clk $user_inputs
set_input_delay -min 0.5 -clock clk $user_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $user_inputs

# The macro's inputs, and BUSY at the user's flops, keep 5 ns of setup before
# the edge and need 0.3 ns of hold after it.
set macro_inputs [get_ports {ce we a[*] d[*] pd busy}]
set_output_delay -max 5.0 -clock clk $macro_inputs
set_output_delay -min -0.3 -clock clk $macro_inputs
set_load 0.01 $macro_inputs

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

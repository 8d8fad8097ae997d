current_design flip_cal

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# clocked ports; flip_cal has no reset synchroniser, so rst_n must be released in step with clk
set clocked_inputs [get_ports {rst_n code_in[*]}]
set_input_delay -max 200 -clock clk $clocked_inputs
set_input_delay -min 0 -clock clk $clocked_inputs
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
set asynchronous_inputs [get_ports {ad_on_n pzp_low sign code_load flip_en}]
# each enters a two-flop synchroniser, so no path from these ports has a clock relation to time
set_false_path -from $asynchronous_inputs

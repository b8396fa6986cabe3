current_design nesko_ctrl

# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name fb4 -period 8.0 [get_ports fb4]
set_clock_uncertainty 0.1 [all_clocks]

# fb4 reaches clk only through two-flop synchronisers, and clk reaches fb4 the same way.
set_clock_groups -asynchronous -group {clk} -group {fb4}

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk -max 2.0 $register_inputs
set_input_delay -clock clk -min 0.0 $register_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs: rst_n is released through its synchroniser, pherr sets a flop that is synchronised,
# and fbq is sampled by a synchroniser.
set_false_path -from [get_ports {rst_n pherr fbq[*]}]

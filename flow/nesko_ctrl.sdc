current_design nesko_ctrl

# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name fb4 -period 8.0 [get_ports fb4]
set_clock_uncertainty 0.1 [all_clocks]

# CROSSINGS
# clk and fb4 are unrelated, so each path between them is held by its own length and never by a clock
# relation (-ignore_clock_latency is OpenSTA's -datapath_only). The Johnson state and the Gray counters
# are read at one clk edge, and the pick is right only while they reach the synchroniser within one fb
# period of each other (2.46 ns at 6.5 GHz / 16), so those paths get 1.0 ns. The single-bit crossings
# from clk (watchdog beat and acknowledge) get one fb4 period.
set_input_delay -clock fb4 0.0 [get_ports {fbq[*]}]
set_max_delay -ignore_clock_latency -from [get_clocks fb4] -to [get_clocks clk] 1.0
set_max_delay -ignore_clock_latency -from [get_ports {fbq[*]}] -to [get_clocks clk] 1.0
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb4] 8.0
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb4]

# ref_lost drops lock and raises lol at the pins while clk is stopped, so it is not timed against clk.
set_false_path -from [get_clocks fb4] -to [get_ports {lock lol}]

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

# Asynchronous inputs: rst_n is released through a synchroniser in each domain, and pherr sets a flop
# that is synchronised.
set_false_path -from [get_ports {rst_n pherr}]

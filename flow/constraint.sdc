current_design jolmix_ctrl

# 100 MHz: margin over the 66 MHz use
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# asynchronous inputs into synchronisers, and the outputs to the receiver's logic
set_input_delay 2.0 -clock clk [get_ports {rst_n sclk sen sdi cal dc_sign}]
set_output_delay 2.0 -clock clk [get_ports {en busy done}]
# sdo moves two or three clocks after sclk rises and is read at the next rise: a clock to settle
set_output_delay 0.0 -clock clk [get_ports sdo]

# band hop: band to code within 2 ns, unclocked (no edge in the path); the codes are static
set_max_delay 2.0 -from [get_ports {band[*]}] -to [get_ports {code[*]}]

# clk has no tree here: the receiver drives it as a clock net
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

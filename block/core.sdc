create_clock -name clk -period 2.0 [get_ports CLK]
set_input_delay 0.2 -clock clk [get_ports {D* E*}]
set_output_delay 0.2 -clock clk [get_ports {QB* Q}]
set_load 0.004 [all_outputs]

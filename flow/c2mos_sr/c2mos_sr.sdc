# 100 MHz; the latches carry Liberty latch groups, so OpenSTA times them as level-sensitive
# latches and lets a path borrow time through a transparent latch
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_transition 0.1 [get_clocks clk]

# ports
set_input_transition 0.1 [get_ports {D CLK}]
set_input_delay 2.0 -clock clk [get_ports D]
set_output_delay 2.0 -clock clk [get_ports Q]
set_load 0.005 [get_ports Q]

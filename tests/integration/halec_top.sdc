# halec_top: the system clock; the macro's clocks and analog nets are not timed here
current_design halec_top
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 4.0 -clock clk [get_ports {rst_n enable}]
set_output_delay 4.0 -clock clk [get_ports ready_sync]

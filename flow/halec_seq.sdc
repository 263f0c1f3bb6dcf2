# halec_seq timing constraints
current_design halec_seq

# 32.768 kHz reference
set period_ns 30517.578
create_clock -name clk_ref -period $period_ns [get_ports clk_ref]
# The hold uncertainty is kept small because every register sits on one short clock tree.
set_clock_uncertainty -setup 1.0 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.1 [get_clocks clk_ref]
set_clock_transition 2.0 [get_clocks clk_ref]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en from the microcontroller through the en filter
# en is asynchronous to clk_ref, so it is given a window from the clk_ref edge to a tenth of a period after it.
# That times the synchroniser's input, the clock gate and the clears' recovery and removal.
set_input_delay -max [expr {0.1 * $period_ns}] -clock clk_ref [get_ports en]
set_input_delay -min 0.0 -clock clk_ref [get_ports en]
set_input_transition 2.0 [get_ports en]

# The removal check of the clears is waived on en's rising edge, which reaches them with no cell in between.
# en low holds clk_gated_n low, so the first active edge that can follow en's rise is a rise of clk_ref. At an edge
# that coincides with en's rise, every register but sync[0] takes its own reset value from D, and sync[0] is the
# synchroniser's first stage.
set_false_path -hold -from [get_ports en] -to [get_pins -of_objects [get_cells *] -filter "direction == input && name == RESET_B"]

# outputs into the bias, the clock generator and the pseudo-resistor resets, and ready to the pin
set_output_delay -max [expr {0.1 * $period_ns}] -clock clk_ref [get_ports {bias_en rst_sum chop_en ready}]
set_output_delay -min 0.0 -clock clk_ref [get_ports {bias_en rst_sum chop_en ready}]
set_load 0.05 [get_ports {bias_en rst_sum chop_en}]
set_load 5.0 [get_ports ready]

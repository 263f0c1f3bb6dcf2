# halec_seq pins: the clock and ready face the macro's pins on the right, the rest the lane on the left
set_io_pin_constraint -pin_names {clk_ref ready} -region right:*
set_io_pin_constraint -pin_names {en bias_en rst_sum chop_en} -region left:*

# halec_seq pins on the bottom edge, 4 um apart, in the order of the macro's channel below the sequencer
set pin_x 14.0
foreach pin {en bias_en rst_sum chop_en clk_ref ready} {
    place_pin -pin_name $pin -layer met2 -location [list $pin_x 0.0] -pin_size {0.28 1.0} -force_to_die_boundary
    set pin_x [expr {$pin_x + 4.0}]
}

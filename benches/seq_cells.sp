seq_cells: halec_seq as the kit's transistor cells, wake-up order and power-down current
.csparam vsupply = {vdd}

xseq vdd 0 clk_ref en bias_en rst_sum chop_en ready halec_seq
vsupply vdd 0 {vdd}

* stimulus
* A clk_ref rising edge comes 1 us before the en edge at 100 us, so the wake-up takes its longest count.
* Clock and en edges are 2 ns, written in 0.2 ns pieces so that ngspice resolves every one.
vclk clk_source 0 pwl( 0 0 7.4472u 0 7.4474u {0.1*vdd} 7.4476u {0.2*vdd} 7.4478u {0.3*vdd} 7.4480u {0.4*vdd}
+ 7.4482u {0.5*vdd} 7.4484u {0.6*vdd} 7.4486u {0.7*vdd} 7.4488u {0.8*vdd} 7.4490u {0.9*vdd} 7.4492u {vdd}
+ 22.7040u {vdd} 22.7042u {0.9*vdd} 22.7044u {0.8*vdd} 22.7046u {0.7*vdd} 22.7048u {0.6*vdd} 22.7050u {0.5*vdd}
+ 22.7052u {0.4*vdd} 22.7054u {0.3*vdd} 22.7056u {0.2*vdd} 22.7058u {0.1*vdd} 22.7060u 0 30.5176u 0) r=0
rclk clk_source clk_ref 1k
ven en_source 0 pwl( 0 0 100u 0 100.0002u {0.1*vdd} 100.0004u {0.2*vdd} 100.0006u {0.3*vdd} 100.0008u {0.4*vdd}
+ 100.0010u {0.5*vdd} 100.0012u {0.6*vdd} 100.0014u {0.7*vdd} 100.0016u {0.8*vdd} 100.0018u {0.9*vdd} 100.0020u {vdd}
+ 650u {vdd} 650.0002u {0.9*vdd} 650.0004u {0.8*vdd} 650.0006u {0.7*vdd} 650.0008u {0.6*vdd} 650.0010u {0.5*vdd}
+ 650.0012u {0.4*vdd} 650.0014u {0.3*vdd} 650.0016u {0.2*vdd} 650.0018u {0.1*vdd} 650.0020u 0)
ren en_source en 1k

* loads
cbias bias_en 0 50f  $ start-up and mirror gates of halec_bias
crst rst_sum 0 50f   $ reset switches of halec_pseudores
cchop chop_en 0 20f  $ gate of halec_clkgen
cready ready 0 5p    $ macro pin with routing

.control
set num_threads=1
save v(en) v(bias_en) v(rst_sum) v(chop_en) v(ready) i(vsupply)
tran 10n 870u 0 200n

let half = vsupply / 2

* wake-up edges
meas tran t_en when v(en)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_chop when v(chop_en)=$&half rise=1
meas tran t_rst when v(rst_sum)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
let t_chop_en_us = (t_chop - t_en) * 1e6
let t_rst_release_us = (t_rst - t_en) * 1e6
let t_ready_us = (t_ready - t_en) * 1e6

* outputs held while awake
let hold_chop = t_chop + 1u
let hold_rst = t_rst + 1u
let hold_ready = t_ready + 1u
meas tran chop_awake min v(chop_en) from=$&hold_chop to=649u
meas tran rst_awake max v(rst_sum) from=$&hold_rst to=649u
meas tran ready_awake min v(ready) from=$&hold_ready to=649u

* outputs cleared in both power-down spans
meas tran bias_first max v(bias_en) from=1u to=99.9u
meas tran rst_first min v(rst_sum) from=1u to=99.9u
meas tran chop_first max v(chop_en) from=1u to=99.9u
meas tran ready_first max v(ready) from=1u to=99.9u
meas tran bias_second max v(bias_en) from=652u to=870u
meas tran rst_second min v(rst_sum) from=652u to=870u
meas tran chop_second max v(chop_en) from=652u to=870u
meas tran ready_second max v(ready) from=652u to=870u

* one count for each broken rule, so a missing measure leaves no figure
let order_errors = (t_chop ge t_rst) + (t_rst ge t_ready) + (t_bias - t_en gt 1u)
let order_errors = order_errors + (chop_awake lt half) + (rst_awake gt half) + (ready_awake lt half)
let order_errors = order_errors + (bias_first gt half) + (rst_first lt half) + (chop_first gt half) + (ready_first gt half)
let order_errors = order_errors + (bias_second gt half) + (rst_second lt half) + (chop_second gt half) + (ready_second gt half)

* power-down current, 200 us with clk_ref running
meas tran i_supply avg i(vsupply) from=660u to=860u
let i_pd_na = -i_supply * 1e9

echo "t_chop_en_us = $&t_chop_en_us"
echo "t_rst_release_us = $&t_rst_release_us"
echo "t_ready_us = $&t_ready_us"
echo "order_errors = $&order_errors"
echo "i_pd_na = $&i_pd_na"
.endc
.end

* HALEC macro: core, bias, clock generator and sequencer

.subckt halec vdd vss inp inn outp outn en clk_chop clk_ref ready

* en filter and sequencer
xdeglitch vdd vss en en_clean halec_deglitch
xseq vdd vss clk_ref en_clean bias_en rst_sum chop_en ready halec_seq

* bias
xbias vdd vss bias_en bias_en_b rst_sum vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias

* chopper clock
xclkgen vdd vss clk_chop chop_en rst_sum phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b halec_clkgen

* core
xcore vdd vss inp inn outp outn phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b
+ rst_sum bias_en_b vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb sump sumn halec_core

* weak pull-down on en
* The keeper holds a floating en low and lets go once en is driven above the
* inverter's threshold, so it draws no current in either steady state.
xpd_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width, slow inverter
xpd_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum width, slow inverter
xpd_keep en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ long: a driver overrides it with a few uA

.ends halec

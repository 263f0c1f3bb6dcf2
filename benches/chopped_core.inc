* HALEC core with bias and clock generator, logic driven from the bench, for the chopped core benches
* The deck that includes this drives inp and inn through the electrodes.

.include spice/halec_core.spice

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* logic and clock through 1 kOhm, 2 ns edges in 0.2 ns pieces
vbias_en bias_en_src 0 pwl(0 0 2u 0 2.0002u {0.1*vdd} 2.0004u {0.2*vdd} 2.0006u {0.3*vdd} 2.0008u {0.4*vdd}
+ 2.0010u {0.5*vdd} 2.0012u {0.6*vdd} 2.0014u {0.7*vdd} 2.0016u {0.8*vdd} 2.0018u {0.9*vdd} 2.0020u {vdd})
rbias_en bias_en_src bias_en 1k
vchop_en chop_en_src 0 pwl(0 0 60u 0 60.0002u {0.1*vdd} 60.0004u {0.2*vdd} 60.0006u {0.3*vdd} 60.0008u {0.4*vdd}
+ 60.0010u {0.5*vdd} 60.0012u {0.6*vdd} 60.0014u {0.7*vdd} 60.0016u {0.8*vdd} 60.0018u {0.9*vdd} 60.0020u {vdd})
rchop_en chop_en_src chop_en 1k
vrst_sum rst_sum_src 0 pwl(0 {vdd} 100u {vdd} 100.0002u {0.9*vdd} 100.0004u {0.8*vdd} 100.0006u {0.7*vdd}
+ 100.0008u {0.6*vdd} 100.0010u {0.5*vdd} 100.0012u {0.4*vdd} 100.0014u {0.3*vdd} 100.0016u {0.2*vdd}
+ 100.0018u {0.1*vdd} 100.0020u 0)
rrst_sum rst_sum_src rst_sum 1k
.include benches/clocks.inc

* device under test
xbias vdd vss bias_en bias_en_b rst_sum vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias
xclkgen vdd vss clk_chop chop_en rst_sum phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b halec_clkgen
xcore vdd vss inp inn outp outn phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b
+ rst_sum bias_en_b vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb sump sumn halec_core

* ADC sampling capacitors
cload_p outp 0 5p
cload_n outn 0 5p

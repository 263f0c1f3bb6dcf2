wake_cm: summing nodes against vcm_in at ready, HALEC woken with the electrodes at 0.5 V and at vdd - 0.5 V

.include spice/halec_core.spice
.include spice/halec.spice

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* en rises at 20 us, each macro through its own 1 kOhm
ven en_src 0 pwl(0 0 20u 0 20.0002u {0.1*vdd} 20.0004u {0.2*vdd} 20.0006u {0.3*vdd} 20.0008u {0.4*vdd}
+ 20.0010u {0.5*vdd} 20.0012u {0.6*vdd} 20.0014u {0.7*vdd} 20.0016u {0.8*vdd} 20.0018u {0.9*vdd} 20.0020u {vdd})
ren en_src en 1k
ren_high en_src en_high 1k

* clocks, each macro through its own 1 kOhm
.include benches/clocks.inc
rclk_chop_high clk_chop_src clk_chop_high 1k
rclk_ref_high clk_ref_src clk_ref_high 1k

* electrodes: 2 kOhm each, 15 mV of half-cell offset, common mode at either end of its range
voffset vid 0 15m
vcommon_low ecm_low 0 0.5
vcommon_high ecm_high 0 {vdd - 0.5}
eelectrode_lp elp_low ecm_low vid 0 0.5
eelectrode_ln eln_low ecm_low vid 0 -0.5
eelectrode_hp elp_high ecm_high vid 0 0.5
eelectrode_hn eln_high ecm_high vid 0 -0.5
relectrode_lp elp_low inp 2k
relectrode_ln eln_low inn 2k
relectrode_hp elp_high inp_high 2k
relectrode_hn eln_high inn_high 2k

* devices under test
xlow vdd vss inp inn outp outn en clk_chop clk_ref ready halec
xhigh vdd vss inp_high inn_high outp_high outn_high en_high clk_chop_high clk_ref_high ready_high halec

* loads as in benches/macro.inc
cwire_en en vss 20f
cwire_en_high en_high vss 20f
cload_p outp 0 5p
cload_n outn 0 5p
cload_p_high outp_high 0 5p
cload_n_high outn_high 0 5p
cload_ready ready 0 50f
cload_ready_high ready_high 0 50f

.control
set num_threads=1
save en ready ready_high v(xlow.sump) v(xlow.sumn) v(xlow.vcm_in) v(xhigh.sump) v(xhigh.sumn) v(xhigh.vcm_in)
tran 50n 0.5m 0 1u
let sum_low = (v(xlow.sump) + v(xlow.sumn)) / 2 - v(xlow.vcm_in)
let sum_high = (v(xhigh.sump) + v(xhigh.sumn)) / 2 - v(xhigh.vcm_in)
let vcm_low = v(xlow.vcm_in)
let vcm_high = v(xhigh.vcm_in)
wrdata wake_cm.txt en ready ready_high sum_low sum_high vcm_low vcm_high
.endc
.end

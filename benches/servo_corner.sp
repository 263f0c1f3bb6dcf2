servo_corner: DC servo integrator with the clock generator, slow update windows and acquisition on a fixed output

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* logic through 1 kOhm: bias and servo on at 2 us, chopping from 100 us
vbias_en bias_en_src 0 pwl(0 0 2u 0 2.002u {vdd})
rbias_en bias_en_src bias_en 1k
vchop_en chop_en_src 0 pwl(0 0 60u 0 60.002u {vdd})
rchop_en chop_en_src chop_en 1k
vrst_sum rst_sum_src 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rrst_sum rst_sum_src rst_sum 1k
.include benches/clocks.inc

* servo modes
* Update windows of one clk_ref tick, eight ticks apart, four with the outputs 20 mV
* apart and four with them reversed, then 100 us of acquisition. The corner follows
* from the gain of a transfer and the design's spacing of 64 ticks.
vfine_rst fine_rst_src 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rfine_rst fine_rst_src fine_rst 1k
vupd upd_src 0 pwl(0 0
+ 200.000u 0 200.002u {vdd} 230.518u {vdd} 230.520u 0
+ 444.141u 0 444.143u {vdd} 474.659u {vdd} 474.661u 0
+ 688.282u 0 688.284u {vdd} 718.800u {vdd} 718.802u 0
+ 932.423u 0 932.425u {vdd} 962.941u {vdd} 962.943u 0
+ 1200.000u 0 1200.002u {vdd} 1230.518u {vdd} 1230.520u 0
+ 1444.141u 0 1444.143u {vdd} 1474.659u {vdd} 1474.661u 0
+ 1688.282u 0 1688.284u {vdd} 1718.800u {vdd} 1718.802u 0
+ 1932.423u 0 1932.425u {vdd} 1962.941u {vdd} 1962.943u 0)
rupd upd_src upd 1k
vacq acq_src 0 pwl(0 0 2100u 0 2100.002u {vdd} 2200u {vdd} 2200.002u 0)
racq acq_src acq 1k

* amplifier outputs 20 mV apart around vdd/2, reversed at 1.1 ms, through 1 kOhm
voutp outp_src 0 pwl(0 {vdd / 2 + 0.01} 1100u {vdd / 2 + 0.01} 1100.1u {vdd / 2 - 0.01})
voutn outn_src 0 pwl(0 {vdd / 2 - 0.01} 1100u {vdd / 2 - 0.01} 1100.1u {vdd / 2 + 0.01})
routp outp_src outp 1k
routn outn_src outn 1k

* bias, clock generator and the CMFB's reference diode that sets ib_cmfb
xbias vdd vss bias_en bias_en_b rst_sum vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias
xclkgen vdd vss clk_chop chop_en rst_sum phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b halec_clkgen
* This copy must follow xmrefd of halec_cmfb.
xcmfb_ref ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test
xint vdd vss outp outn vref vfine phi1 phi1_b phi2 phi2_b acq upd fine_rst ib_cmfb halec_servo_int
xwin vdd vss vfine vref bias_en ib_cmfb above below halec_servo_win

.control
set num_threads=1
option method=gear
save outp outn vfine vref upd acq phi1
tran 100n 2.25m 0 1u
let vod = v(outp) - v(outn)
let vfd = v(vfine) - v(vref)
wrdata servo_corner.txt vod vfd upd acq phi1
.endc
.end

servo_window: DC servo integrator ramped by a fixed output in acquisition through its window and over one coarse step each way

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

* servo modes: acquisition from 100 us, no update window
vfine_rst fine_rst_src 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rfine_rst fine_rst_src fine_rst 1k
vupd upd 0 0
vacq acq_src 0 pwl(0 0 100u 0 100.002u {vdd})
racq acq_src acq 1k

* amplifier outputs 40 mV apart, reversed at 800 us, long enough to take vfine over one coarse step each way, through 1 kOhm
voutp outp_src 0 pwl(0 {vdd / 2 + 0.02} 800u {vdd / 2 + 0.02} 800.1u {vdd / 2 - 0.02})
voutn outn_src 0 pwl(0 {vdd / 2 - 0.02} 800u {vdd / 2 - 0.02} 800.1u {vdd / 2 + 0.02})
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
save vfine vref above below
tran 100n 2.5m 0 1u
wrdata servo_window.txt vfine vref above below
.endc
.end

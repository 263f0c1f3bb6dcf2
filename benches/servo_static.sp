servo_static: HALEC core with the DC servo, +300 mV and -300 mV of electrode offset, then a 1 mV step

.include benches/chopped_core.inc
.include spice/halec_servo.spice

* electrodes: 2 kOhm each around vdd/2, the offset and a 1 mV step at 560 us
vcommon ecm 0 {vdd/2}
voffset offset 0 0.3
vstep vid offset pwl(0 0 560u 0 560.1u 1m)
eelectrode_p elp ecm vid 0 0.5
eelectrode_n eln ecm vid 0 -0.5
relectrode_p elp inp 2k
relectrode_n eln inn 2k

* coarse code for 300 mV: 50 fF units swinging vdd against 8 pF
.param code = {floor(0.3 * 8 / (0.05 * vdd) + 0.5)}
vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vsign sign_src 0 {vdd}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rsign sign_src sign 1k

* servo modes: enabled with the bias, integrator held at vref with the summing nodes,
* acquisition until 480 us, then no update through the step
ven_servo en_servo_src 0 pwl(0 0 2u 0 2.002u {vdd})
ren_servo en_servo_src en_servo 1k
vfine_rst fine_rst_src 0 pwl(0 {vdd} 100u {vdd} 100.002u 0)
rfine_rst fine_rst_src fine_rst 1k
vacq acq_src 0 pwl(0 {vdd} 480u {vdd} 480.002u 0)
racq acq_src acq 1k
vupd upd 0 0

xservo vdd vss sump sumn outp outn phi1 phi1_b phi2 phi2_b code0 code1 code2 code3 code4 sign
+ acq upd fine_rst en_servo ib_cmfb above below vfine halec_servo

.control
set num_threads=1
option method=gear
save vid outp outn phi1 vfine above below
tran 50n 760u 0 1u
let vod = v(outp) - v(outn)
wrdata servo_plus.txt vid vod phi1 vfine above below
reset
alter voffset dc=-0.3
alter vsign dc=0
tran 50n 760u 0 1u
let vod = v(outp) - v(outn)
wrdata servo_minus.txt vid vod phi1 vfine above below
.endc
.end

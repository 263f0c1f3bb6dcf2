servo_wakeup: HALEC macro with the DC servo from power-down, 300 mV of electrode offset and the code held

.include benches/macro.inc
.include spice/halec_servo.spice

* en rises at 20 us, 300 mV of electrode offset
ven en_src 0 pwl(0 0 20u 0 20.0002u {0.1*vdd} 20.0004u {0.2*vdd} 20.0006u {0.3*vdd} 20.0008u {0.4*vdd}
+ 20.0010u {0.5*vdd} 20.0012u {0.6*vdd} 20.0014u {0.7*vdd} 20.0016u {0.8*vdd} 20.0018u {0.9*vdd} 20.0020u {vdd})
voffset vid 0 0.3

* held coarse code for 300 mV, as an earlier acquisition left it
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

* modes: the integrator reset with the summing nodes and the servo enabled with the bias,
* both from the sequencer inside the macro; acquisition until tick 12 (about 390 us), the
* logic's fixed count after the release, then no update window in the record
vacq acq_src 0 pwl(0 {vdd} 390u {vdd} 390.002u 0)
racq acq_src acq 1k
vupd upd 0 0

* The servo reaches the macro's inner nets by their hierarchical names, so that the
* macro's netlist is simulated unchanged.
xservo vdd vss xhalec.sump xhalec.sumn outp outn xhalec.phi1 xhalec.phi1_b xhalec.phi2 xhalec.phi2_b
+ code0 code1 code2 code3 code4 sign acq upd xhalec.rst_sum xhalec.bias_en xhalec.ib_cmfb above below vfine
+ halec_servo

.control
set num_threads=1
save en clk_ref ready outp outn vfine
tran 50n 0.65m 0 1u
let vod = v(outp) - v(outn)
wrdata servo_wakeup.txt en clk_ref ready vod vfine
.endc
.end

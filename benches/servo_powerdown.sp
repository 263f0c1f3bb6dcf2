servo_powerdown: HALEC macro with the DC servo awake and settled, then en low with both clocks running, supply current of the servo alone

.include benches/macro.inc
.include spice/halec_servo.spice

* en high from 20 us, low from 350 us, 300 mV of electrode offset
ven en_src 0 pwl(0 0 20u 0 20.0002u {0.1*vdd} 20.0004u {0.2*vdd} 20.0006u {0.3*vdd} 20.0008u {0.4*vdd}
+ 20.0010u {0.5*vdd} 20.0012u {0.6*vdd} 20.0014u {0.7*vdd} 20.0016u {0.8*vdd} 20.0018u {0.9*vdd} 20.0020u {vdd}
+ 350u {vdd} 350.0002u {0.9*vdd} 350.0004u {0.8*vdd} 350.0006u {0.7*vdd} 350.0008u {0.6*vdd} 350.0010u {0.5*vdd}
+ 350.0012u {0.4*vdd} 350.0014u {0.3*vdd} 350.0016u {0.2*vdd} 350.0018u {0.1*vdd} 350.0020u 0)
voffset vid 0 0.3

* held coarse code for 300 mV, kept through power-down
.param code = {floor(0.3 * 8 / (0.05 * vdd) + 0.5)}
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vsign sign 0 {vdd}

* modes: acquisition until en falls, then acq and upd low as the logic holds them in power-down
vacq acq_src 0 pwl(0 {vdd} 350u {vdd} 350.002u 0)
racq acq_src acq 1k
vupd upd 0 0

* servo on a supply source of its own, at the macro's voltage
vservo vdd_servo 0 {vdd}
xservo vdd_servo vss xhalec.sump xhalec.sumn outp outn xhalec.phi1 xhalec.phi1_b xhalec.phi2 xhalec.phi2_b
+ code0 code1 code2 code3 code4 sign acq upd xhalec.rst_sum xhalec.bias_en xhalec.ib_cmfb above below vfine
+ halec_servo

.control
set num_threads=1
save en clk_ref ready vsupply#branch vservo#branch
tran 50n 0.56m 0 1u
wrdata servo_powerdown.txt en clk_ref ready i(vsupply) i(vservo)
.endc
.end

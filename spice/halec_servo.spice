* HALEC DC servo: coarse and fine charge DAC, fine integrator, window comparators

.subckt halec_servo vdd vss sump sumn outp outn phi1 phi1_b phi2 phi2_b
+ code0 code1 code2 code3 code4 sign acq upd fine_rst en_servo ib_servo above below vfine

xdac vdd vss sump sumn vref vfine phi1 phi1_b phi2 phi2_b code0 code1 code2 code3 code4 sign halec_servo_dac
xint vdd vss outp outn vref vfine phi1 phi1_b phi2 phi2_b acq upd fine_rst ib_servo halec_servo_int
xwin vdd vss vfine vref en_servo ib_servo above below halec_servo_win

.ends halec_servo

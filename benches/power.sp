power: HALEC macro settled and chopping, supply current

.include benches/macro.inc

* en rises at 20 us, 10 mV of electrode offset
ven en_src 0 pwl(0 0 20u 0 20.0002u {0.1*vdd} 20.0004u {0.2*vdd} 20.0006u {0.3*vdd} 20.0008u {0.4*vdd}
+ 20.0010u {0.5*vdd} 20.0012u {0.6*vdd} 20.0014u {0.7*vdd} 20.0016u {0.8*vdd} 20.0018u {0.9*vdd} 20.0020u {vdd})
voffset vid 0 10m

.control
set num_threads=1
save en clk_ref ready vsupply#branch
tran 50n 0.5m 0 1u
wrdata power.txt en clk_ref ready i(vsupply)
.endc
.end

powerdown: HALEC macro awake and settled, then en low with both clocks running, supply current

.include benches/macro.inc

* en high from 20 us until the output has settled, then low for the rest of the run
* en falls before ready rises, to keep the run short. The wakeup, function and
* power benches hold ready's tick.
ven en_src 0 pwl(0 0 20u 0 20.0002u {0.1*vdd} 20.0004u {0.2*vdd} 20.0006u {0.3*vdd} 20.0008u {0.4*vdd}
+ 20.0010u {0.5*vdd} 20.0012u {0.6*vdd} 20.0014u {0.7*vdd} 20.0016u {0.8*vdd} 20.0018u {0.9*vdd} 20.0020u {vdd}
+ 350u {vdd} 350.0002u {0.9*vdd} 350.0004u {0.8*vdd} 350.0006u {0.7*vdd} 350.0008u {0.6*vdd} 350.0010u {0.5*vdd}
+ 350.0012u {0.4*vdd} 350.0014u {0.3*vdd} 350.0016u {0.2*vdd} 350.0018u {0.1*vdd} 350.0020u 0)
voffset vid 0 10m

.control
set num_threads=1
save en clk_ref ready vsupply#branch
tran 50n 0.56m 0 1u
wrdata powerdown.txt en clk_ref ready i(vsupply)
.endc
.end

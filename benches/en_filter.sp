en_filter: en filter alone, en-low pulses of 0.1 to 40 ns

* Every pulse must give either no pulse on en_clean or a full-swing one of at
* least 2 ns, which clears every flip-flop of the sequencer at once. Pulses of
* 0.1, 0.2, 0.5, 1 to 10 ns in steps of 1 and 0.5 ns, 11 to 14 ns, 16, 18, 20, 25,
* 30 and 40 ns come 200 ns apart, with 0.1 ns edges, widths between
* half-supply points.

vsupply vdd 0 {vdd}

ven en_src 0 pwl(
+ 0 0 0.1u 0 0.1001u {vdd} 500n {vdd} 500.10n 0 500.20n {vdd} 700n {vdd} 700.10n 0
+ 700.20n 0 700.30n {vdd} 900n {vdd} 900.10n 0 900.50n 0 900.60n {vdd} 1100n {vdd} 1100.10n 0
+ 1101.00n 0 1101.10n {vdd} 1300n {vdd} 1300.10n 0 1302.00n 0 1302.10n {vdd} 1500n {vdd} 1500.10n 0
+ 1503.00n 0 1503.10n {vdd} 1700n {vdd} 1700.10n 0 1704.00n 0 1704.10n {vdd} 1900n {vdd} 1900.10n 0
+ 1905.00n 0 1905.10n {vdd} 2100n {vdd} 2100.10n 0 2106.00n 0 2106.10n {vdd} 2300n {vdd} 2300.10n 0
+ 2306.50n 0 2306.60n {vdd} 2500n {vdd} 2500.10n 0 2507.00n 0 2507.10n {vdd} 2700n {vdd} 2700.10n 0
+ 2707.50n 0 2707.60n {vdd} 2900n {vdd} 2900.10n 0 2908.00n 0 2908.10n {vdd} 3100n {vdd} 3100.10n 0
+ 3108.50n 0 3108.60n {vdd} 3300n {vdd} 3300.10n 0 3309.00n 0 3309.10n {vdd} 3500n {vdd} 3500.10n 0
+ 3509.50n 0 3509.60n {vdd} 3700n {vdd} 3700.10n 0 3710.00n 0 3710.10n {vdd} 3900n {vdd} 3900.10n 0
+ 3911.00n 0 3911.10n {vdd} 4100n {vdd} 4100.10n 0 4112.00n 0 4112.10n {vdd} 4300n {vdd} 4300.10n 0
+ 4313.00n 0 4313.10n {vdd} 4500n {vdd} 4500.10n 0 4514.00n 0 4514.10n {vdd} 4700n {vdd} 4700.10n 0
+ 4716.00n 0 4716.10n {vdd} 4900n {vdd} 4900.10n 0 4918.00n 0 4918.10n {vdd} 5100n {vdd} 5100.10n 0
+ 5120.00n 0 5120.10n {vdd} 5300n {vdd} 5300.10n 0 5325.00n 0 5325.10n {vdd} 5500n {vdd} 5500.10n 0
+ 5530.00n 0 5530.10n {vdd} 5700n {vdd} 5700.10n 0 5740.00n 0 5740.10n {vdd})
ren en_src en 1k
cwire_en en 0 20f

xdeglitch vdd 0 en en_clean halec_deglitch

* the sequencer's clear and clock-gate inputs, and their wire
cload en_clean 0 50f

.control
set num_threads=1
save en en_clean
tran 0.1n 6u 0 2n
wrdata en_filter.txt en en_clean
.endc
.end

en_pulse: en filter, sequencer and clock generator cells, en-low pulses of 0.1 to 40 ns while awake

* A pulse on en must clear every register, the clock generator's run flag
* included, or none. The macro wakes once, then takes en-low pulses of 0.1, 0.2,
* 0.3, 0.5, 1, 2, 3 and 5 ns two ticks apart, which the en filter must ignore,
* and last one of 40 ns, which must clear everything (the filter passes 25 ns at slow). Widths are between
* half-supply points, with 0.1 ns edges, each pulse 0.25 us after a clk_ref
* edge. clk_ref runs at 1 MHz here, and clk_chop at 125 kHz, because the
* chopping phases cost most of the run's time. Pulses between 5 ns and the filter's
* threshold are swept on the filter alone (benches/en_filter.sp), which must
* give either no pulse or a full one long enough for every clear.

vsupply vdd 0 {vdd}

* clocks through 1 kOhm, 2 ns edges in 0.2 ns pieces
vclk_ref clk_ref_src 0 pwl(0 0 0.25u 0 0.2502u {0.1*vdd} 0.2504u {0.2*vdd} 0.2506u {0.3*vdd} 0.2508u {0.4*vdd}
+ 0.2510u {0.5*vdd} 0.2512u {0.6*vdd} 0.2514u {0.7*vdd} 0.2516u {0.8*vdd} 0.2518u {0.9*vdd} 0.2520u {vdd}
+ 0.75u {vdd} 0.7502u {0.9*vdd} 0.7504u {0.8*vdd} 0.7506u {0.7*vdd} 0.7508u {0.6*vdd} 0.7510u {0.5*vdd}
+ 0.7512u {0.4*vdd} 0.7514u {0.3*vdd} 0.7516u {0.2*vdd} 0.7518u {0.1*vdd} 0.7520u 0 1u 0) r=0
rclk_ref clk_ref_src clk_ref 1k
vclk_chop clk_chop_src 0 pwl(0 0 0.1u 0 0.1002u {0.1*vdd} 0.1004u {0.2*vdd} 0.1006u {0.3*vdd} 0.1008u {0.4*vdd}
+ 0.1010u {0.5*vdd} 0.1012u {0.6*vdd} 0.1014u {0.7*vdd} 0.1016u {0.8*vdd} 0.1018u {0.9*vdd} 0.1020u {vdd}
+ 4.1u {vdd} 4.1002u {0.9*vdd} 4.1004u {0.8*vdd} 4.1006u {0.7*vdd} 4.1008u {0.6*vdd} 4.1010u {0.5*vdd}
+ 4.1012u {0.4*vdd} 4.1014u {0.3*vdd} 4.1016u {0.2*vdd} 4.1018u {0.1*vdd} 4.1020u 0 8u 0) r=0
rclk_chop clk_chop_src clk_chop 1k

* en: awake at 1 us, then the pulses
ven en_src 0 pwl(
+ 0 0 1u 0 1.0001u {vdd} 18500n {vdd} 18500.10n 0 18500.20n {vdd} 20500n {vdd} 20500.10n 0
+ 20500.20n 0 20500.30n {vdd} 22500n {vdd} 22500.10n 0 22500.30n 0 22500.40n {vdd} 24500n {vdd} 24500.10n 0
+ 24500.50n 0 24500.60n {vdd} 26500n {vdd} 26500.10n 0 26501.00n 0 26501.10n {vdd} 28500n {vdd} 28500.10n 0
+ 28502.00n 0 28502.10n {vdd} 30500n {vdd} 30500.10n 0 30503.00n 0 30503.10n {vdd} 32500n {vdd} 32500.10n 0
+ 32505.00n 0 32505.10n {vdd} 34500n {vdd} 34500.10n 0 34540.00n 0 34540.10n {vdd})
ren en_src en 1k
cwire_en en 0 20f

* cells under test
xdeglitch vdd 0 en en_clean halec_deglitch
xseq vdd 0 clk_ref en_clean bias_en rst_sum chop_en ready halec_seq
xclkgen vdd 0 clk_chop chop_en rst_sum phi1 phi1_b phi2 phi2_b dem1 dem1_b dem2 dem2_b halec_clkgen

* loads: bias and pseudo-resistor gates, chopper and demodulator gates, the ready pin
cbias bias_en 0 50f
crst rst_sum 0 50f
cready ready 0 5p
cl1 phi1 0 300f
cl2 phi1_b 0 300f
cl3 phi2 0 300f
cl4 phi2_b 0 300f
cl5 dem1 0 200f
cl6 dem1_b 0 200f
cl7 dem2 0 200f
cl8 dem2_b 0 200f

.control
set num_threads=1
save en bias_en chop_en rst_sum ready v(xclkgen.run)
tran 20n 37.5u 0 50n
wrdata en_pulse.txt en bias_en chop_en rst_sum ready v(xclkgen.run)
.endc
.end

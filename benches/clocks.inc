* HALEC bench clocks: clk_chop at 50 kHz and clk_ref at 32.768 kHz, 2 ns edges through 1 kOhm
* Each edge is written as ten linear pieces of 0.2 ns, repeated every period. ngspice puts
* a breakpoint at every corner, so no edge is crossed in one step and no flip-flop misses
* it. PULSE sources were crossed in one to nine steps at some ticks, and the sequencer's
* counter skipped codes there.

vclk_chop clk_chop_src 0 pwl(
+ 0 0 5.0000u 0 5.0002u {0.1*vdd} 5.0004u {0.2*vdd} 5.0006u {0.3*vdd} 5.0008u {0.4*vdd}
+ 5.0010u {0.5*vdd} 5.0012u {0.6*vdd} 5.0014u {0.7*vdd} 5.0016u {0.8*vdd} 5.0018u {0.9*vdd} 5.0020u {vdd}
+ 15.0000u {vdd} 15.0002u {0.9*vdd} 15.0004u {0.8*vdd} 15.0006u {0.7*vdd} 15.0008u {0.6*vdd} 15.0010u {0.5*vdd}
+ 15.0012u {0.4*vdd} 15.0014u {0.3*vdd} 15.0016u {0.2*vdd} 15.0018u {0.1*vdd} 15.0020u 0 20.0000u 0
+ ) r=0
rclk_chop clk_chop_src clk_chop 1k

vclk_ref clk_ref_src 0 pwl(
+ 0 0 7.0000u 0 7.0002u {0.1*vdd} 7.0004u {0.2*vdd} 7.0006u {0.3*vdd} 7.0008u {0.4*vdd}
+ 7.0010u {0.5*vdd} 7.0012u {0.6*vdd} 7.0014u {0.7*vdd} 7.0016u {0.8*vdd} 7.0018u {0.9*vdd} 7.0020u {vdd}
+ 22.2589u {vdd} 22.2591u {0.9*vdd} 22.2593u {0.8*vdd} 22.2595u {0.7*vdd} 22.2597u {0.6*vdd} 22.2599u {0.5*vdd}
+ 22.2601u {0.4*vdd} 22.2603u {0.3*vdd} 22.2605u {0.2*vdd} 22.2607u {0.1*vdd} 22.2609u 0 30.5176u 0
+ ) r=0
rclk_ref clk_ref_src clk_ref 1k

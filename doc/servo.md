# DC servo

The servo removes the electrode's differential half-cell offset, up to 300 mV either way, before the gain of 40 turns it into a saturated output. It works with charge. At every chopper edge the input chopper moves each Cin plate by the offset Vos, which puts Cin·Vos on each summing node. The servo puts the opposite charge on the summing nodes at the same edges, from two kinds of capacitor whose bottom plates are switched in step with the chopper phases:

- a coarse binary DAC of 50 fF units whose plates swing from vss to vdd, set by a held 5-bit code and a sign;
- one fine unit of 200 fF a side whose plate swings between vref (vdd/2) and vfine, the output of a switched-capacitor integrator of the differential output.

The coarse code takes the offset to within half a step (5 to 6 mV at the input), and the fine loop takes the rest to zero and follows slow drift. Two comparators tell the logic when vfine nears either end of its range. The servo is placed beside halec_core and reaches it at sump, sumn, outp and outn, so no file of the core changes.

```
 outp, outn --> Cs (slow 9.2 fF / fast 1.45 pF) --> integrator (Ch 3.64 pF) --> vfine --+--> window comparators --> above, below
                 phase 1: sample, phase 2: transfer                                   |
                                                                                       v
 code[4:0], sign --> switch stacks --> coarse units (31 x 50 fF a side) ----+   fine unit (200 fF a side)
                     phi1/phi2 decode                                      |          |
                                                                           +---> sump, sumn
```

## Files

| File | Content |
|---|---|
| spice/halec_servo.spice | the servo: the three blocks below |
| spice/halec_servo_dac.spice | phase decode, coarse units and their switch stacks, fine unit and its switches |
| spice/halec_servo_int.spice | sampling capacitors and switches, integrator capacitor and reset, two-stage OTA |
| spice/halec_servo_win.spice | reference ladder (vref, vdd/2 +- vdd/6), two comparators of two stages each |
| sizing/size_servo.py | gm/ID sizes of the OTA and comparators |

## The arithmetic

A unit C whose plate swings by V cancels C·V/Cin of offset, with Cin = 8 pF. The coarse unit is 50 fF (w = l = 4.85 um, 2 fF/um2 times (w + 0.15) squared), bits 0 and 1 are made of these, and bits 2 to 4 of the array's 200 fF units. The fine unit is one array unit, so Cf/Cin is exactly 1/40.

| Quantity | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| coarse step, 50 fF x vdd / 8 pF | 10.1 mV | 11.3 mV | 12.4 mV |
| full code 31 | 314 mV | 349 mV | 384 mV |
| vfine change for one coarse step, 50 fF x vdd / 200 fF = vdd/4 | 405 mV | 450 mV | 495 mV |
| window edge, vdd/6 about vref | 270 mV | 300 mV | 330 mV |
| offset covered by the fine unit at the window edge, vdd/240 | 6.8 mV | 7.5 mV | 8.3 mV |

The window (vdd/6) is wider than half a step (vdd/8), so a coarse step taken at either edge lands vfine inside the window, vdd/12 past the middle, and no code limit-cycles. Because every figure is a fraction of vdd, the supply moves none of these relations. The charge that the servo must supply is 300 mV x 8 pF = 2.4 pC an edge a side, so with plates that swing at most vdd it needs at least 1.48 pF a side at 1.62 V. The coarse DAC holds 1.55 pF a side.

The loop gain of the fine path is simple because 40 x Cf/Cin = 1. One transfer of a sampling capacitor Cs moves vfine by g = Cs/Ch of the differential output, and the offset that the fine unit removes by the same fraction of what is left. In acquisition the fast capacitor transfers once a chopper period with g near 0.4, a time constant of about 1.9 periods (38 us). In normal operation the slow capacitor transfers only in update windows of one clk_ref tick every 64 ticks, which hold 1.53 chopper periods on average, so there is one slow transfer every 64 chopper periods (781 a second) and the high-pass corner is g x 781 / 2 pi.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | as the macro |
| sump, sumn | analog | the core's summing nodes, the top plates of every servo unit |
| outp, outn | analog in | the core's outputs, sampled by the integrator |
| phi1, phi1_b, phi2, phi2_b | in | the chopper phases of halec_clkgen |
| code0 to code4 | in | coarse code, binary, code0 the least significant; held through power-down |
| sign | in | high: the sump units are driven high in phase 1, which cancels inp above inn |
| acq | in | high: the fast sampling capacitor transfers once a chopper period (acquisition) |
| upd | in | high: the slow sampling capacitor transfers; one clk_ref tick every 64 in normal operation, low in power-down |
| fine_rst | in | high: the integrator is reset to vref and both sampling capacitors are emptied |
| en_servo | in | high: the reference ladder is on; low in power-down |
| ib_servo | in | gate of the CMFB's 0.5 uA reference (ib_cmfb), so the servo's bias is off whenever the macro's is |
| above, below | out | vfine above vref + vdd/6, below vref - vdd/6; low while en_servo is low |
| vfine | analog out | the integrator's output, for benches only |

The phases select the mode of every switch. With phase 1 alone the sump units in use are driven to vdd (sign high) or vss, and the sumn units the other way round, and phase 2 alone swaps them. With both phases high (the reset mode, rst_sum high) every unit in use sits at vref, as every Cin plate sits at the electrodes' mean, so the first edge after the release is half a swing for both. A unit is driven high and low only from phase 1 alone and phase 2 alone, which never overlap, so vdd is never joined to vss. With both phases low (power-down) every switch is open and every plate floats. A unit whose bit is clear floats as well, and its switch stack has the static code device next to the plate, so that the clocked device cannot kick it.

A floating unit costs little. Its plate sits where its open switches' leakage puts it (1.3 to 1.5 V in the noise bench's operating point at tt) and drifts with temperature, which moves the summing node only at baseband, where the demodulator takes it away. When its bit is set the plate jumps to a rail and kicks the summing node by up to 50 fF x vdd, which the fine loop absorbs, and a bit is set only during acquisition or in the reset mode. The schematic holds no parasitic from a MIM's bottom plate to the substrate, so the 0.2 % that the floating units add to the 50 kHz noise at code 0 (the rest of the 2.4 % is the fine unit) must be confirmed on an extraction.

## What the logic must do

A SystemVerilog block beside halec_seq (call it halec_servo_seq) drives the modes from clk_ref and the sequencer's own signals. It needs en, clk_ref, rst_sum, chop_en and ready from the sequencer, above and below from the servo, and an input cal from the microcontroller, and it drives code[4:0], sign, acq, upd, fine_rst, en_servo and a status output servo_ok.

- The code and sign are held through power-down. Their registers must therefore not be cleared by en. Nothing in the macro tells a first wake-up from a later one after a supply ramp (en is low during the ramp and in every power-down), so the registers start at an unknown value, and a cal input from the microcontroller's reset, or a power-on reset cell, must start the first acquisition. A flag cleared by cal and set when an acquisition ends tells the logic which kind of wake-up it is.
- At every wake-up, fine_rst follows rst_sum, acq is high from the release of rst_sum for a fixed count of ticks (8 ticks, 244 us, covers 6 time constants), and then acq falls and upd starts its windows. In servo_wakeup the output was settled 341 us after the enable edge, so the wake-up keeps ready at tick 15 as long as the electrode's offset moved by less than about 7 mV in power-down (the fine unit's window).
- At the first wake-up after cal, the code is found by a binary search on the signed code (sign and code together, -31 to +31) with the window flags as a three-way comparison. For each trial the integrator is reset for a tick and acquires for three more: above means that vfine has to supply a positive residue beyond the window, so the signed code goes up, below means that it goes down, and neither ends the search. Six trials of 4 ticks take about 0.75 ms, and ready is raised after the last one, so this wake-up is longer than 500 us.
- After ready, the code never changes, because a coarse step moves the input by 10 to 12 mV. If above or below rises in normal operation, the logic raises a status flag (servo_ok low) and the microcontroller can power down and call cal.
- en_servo follows bias_en, and upd and acq are low in power-down.

The code registers leak in power-down. Six flip-flops and the flag at about 18 nA each at ff, 100 C by the kit's Liberty add about 130 nA to today's 184.6 nA, and the servo's own kit cells (24 cells) about 100 nA, inside the 500 nA row but no longer with a wide margin. Latches instead of flip-flops, and fewer kit cells in the integrator's clock decode, would bring that down.

## Figures at tt

All figures are from the schematic at tt (1.8 V, 27 C), each from its own run of `signoff sim signoff/halec_servo.toml BENCH --corner tt` on the netlists of this commit, with the core, bias and clock generator as their schematics. CPU is the run's user time on one thread.

In servo_static the bench sets the code that the logic would find (27, the nearest to 300 mV at 1.8 V, which leaves -3.75 mV to the fine unit), keeps acq high from the start, releases fine_rst with rst_sum at 100 us, and drops acq at 480 us. The output is within 5 mV of its final value 140 us after the release, and vfine settles 170 mV below vref, the fine unit's share of the residue. The gain is taken between 80 us windows of whole chopper periods before the step and from 120 us after it.

In servo_wakeup the whole macro (halec.spice, with its sequencer) wakes from power-down with 300 mV of offset and the code held by the bench. The servo reaches the macro's inner nets (sump, sumn, the phases, rst_sum, bias_en, ib_cmfb) by their hierarchical names, fine_rst is the sequencer's rst_sum, and acq falls at 390 us, near tick 12. The first chopper edge after the release takes the output to -107 mV, the fast loop brings it within 4 mV of its final level 341 us after the enable edge, and nothing moves when acq falls. The wakeup bench of signoff/halec.toml (10 mV, no servo) takes 234.5 us on the same schematics at tt (`--schematic`, 3.3 CPU-minutes), so the servo's acquisition costs about 107 us of the 500 us.

| Bench | Figure | Value | CPU |
|---|---|---|---|
| servo_static | differential output settled, +300 mV of electrode offset, code 27, sign high | -2.97 mV | 6.8 min |
| servo_static | differential output settled, -300 mV, code 27, sign low | +4.04 mV | |
| servo_static | gain of a 1 mV step, +300 mV and -300 mV | 40.01 and 39.74 V/V (0.65 % worst) | |
| servo_corner | gain of one slow transfer | 3.52e-3 (9.2 fF drawn, 12.8 fF with its parasitics, over 3.64 pF) | 3.9 min |
| servo_corner | high-pass corner, one window every 64 ticks | 0.437 Hz | |
| servo_corner | output at which the slow updates stand still (switch injection) | -0.44 mV | |
| servo_corner | acquisition, gain a period and time constant | 0.411, 37.8 us | |
| servo_window | comparator edges about vref (vdd/6 = 300 mV) | +296.0 and -291.0 mV (3.0 % worst) | 4.3 min |
| servo_window | reach of vfine each way, in coarse steps | 582 mV, 1.29 steps (the ramp's end, not the limit) | |
| servo_wakeup | enable edge to the output within 4 mV of its final level, 300 mV of offset, code 27 held | 341 us | 6.9 min |
| servo_wakeup | output at the end of the run, and ready's clk_ref tick | -1.84 mV, tick 15 | |

## Slow and fast

The two block benches were also run at the locked limits' slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low) corners, with `signoff sim` on a copy of signoff/halec_servo.toml to which those corners were added. The copy is not committed, so that CI does not run the servo at three corners yet. servo_corner ran on the netlist of commit 0527d7a, whose comparators were one stage, which the figures below do not depend on, and servo_window on the netlist of this commit.

| Figure | slow | tt | fast |
|---|---|---|---|
| high-pass corner | 0.468 Hz | 0.437 Hz | 0.399 Hz |
| output at which the slow updates stand still | 1.99 mV | -0.44 mV | -12.4 mV |
| acquisition gain a period, time constant | 0.404, 38.6 us | 0.411, 37.8 us | 0.418, 36.9 us |
| comparator edges about vref, against vdd/6 | +265.0, -262.2 mV (270) | +296.0, -291.0 mV (300) | +325.2, -319.8 mV (330) |
| reach of vfine, in coarse steps | 1.42 | 1.29 | 1.17 |
| CPU of servo_corner and servo_window | 4.2 and 5.7 min | | 3.7 and 5.2 min |

The -12.4 mV at fast is the leakage into the integrator's virtual ground at 85 C, about 0.12 pA (I = Vod Cs fs), balanced by the slow transfers. The corner at slow is 6 % under its row, because the slow capacitor's parasitic share grows there. The window between updates is a parameter of the logic: 96 ticks would give the corner a third of margin, at the cost of 1.5 times the leakage's standing output.

## Noise

The noise_servo bench is the noise bench with the servo placed and every switch held in phase 1 (estimate from .noise, as every noise figure of the macro). Its 50 kHz figure shows the noise gain of the capacitance that the servo adds to the summing nodes, and its 1 Hz figure adds the integrator's own noise, which the fine unit's phases chop and the demodulator brings back to baseband, at 1/40. The noise_split script takes the coarse DAC's devices at 50 kHz, because a floating unit's switch puts baseband current on the summing node, which the demodulator moves to 50 kHz like the pseudo-resistors' noise. For the same reason the bench ties every coarse plate to vref through 1 GOhm without noise, which keeps a floating plate from carrying baseband noise to the summing node in the static run. On the schematic at tt, against the noise bench without the servo (the same split, which leaves out the resistors as in R28):

| Servo code | Capacitance added a side | 50 kHz (nV/rtHz) | 1 Hz (nV/rtHz) |
|---|---|---|---|
| no servo (noise bench) | - | 37.45 | 38.27 |
| 0 | 0.2 pF (fine unit) | 38.35 (+2.4 %) | 47.13 (+23 %) |
| 8 | 0.6 pF | 39.85 (+6.4 %) | 48.26 (+26 %) |
| 16 | 1.0 pF | 41.38 (+10.5 %) | 49.43 (+29 %) |
| 31 | 1.75 pF | 44.20 (+18.0 %) | 51.62 (+35 %) |

Of the rise at 1 Hz, about 25 nV/rtHz comes from the integrator's OTA (its mirror stacks and pair), which the code does not change, and the rest from the noise gain. These figures are 0.1 CPU-minutes a run.

Only the units in use add noise gain, because a floating unit loads the summing node through its bottom-plate parasitic alone. At full code the 1.55 pF of coarse units and the fine unit's 200 fF raise Ctot from about 9.2 to 11 pF, and the 50 kHz figure by 18 %. At 50 kHz the aim of 10 % more noise is met up to about code 15 (170 mV of offset at 1.8 V), and it cannot be met at 300 mV by any DAC on the summing nodes whose plates swing at most vdd, because that needs 1.48 pF a side. At 1 Hz it is missed at every code, by the integrator's own noise.

At the crossing X6 (ff, 1.62 V, 85 C, passives high), where the noise rows are closest to their limit, the same benches (on the copy of the configuration with that corner added) read 46.29 and 46.87 nV/rtHz without the servo and 55.08 and 65.03 nV/rtHz at full code, at 50 kHz and 1 Hz. The 1 Hz figure is over the 60 nV/rtHz of its row, and the integrator's OTA gives about 34 nV/rtHz of it. Without that share the servo would leave about 56 nV/rtHz. The integrator's low-frequency noise must therefore go, and the way that costs least is to chop its OTA in step with the chopper phases: the sump unit takes vfine in phase 1 and the sumn unit in phase 2, so an OTA error that changes sign with the phase reaches the two summing nodes with the same sign and cancels in the difference. A finer coarse step, which lets the fine unit shrink, lowers it in proportion.

## Open problems

**Noise of the slow update path.** ngspice's .noise cannot see the noise that the switched capacitors sample, and it is the largest noise of the servo. Each slow transfer puts sqrt(2 kT Cs) of charge noise on Ch, so vfine performs a random walk whose steps, referred to the input, are 70 nV (Cs of 12.8 fF with its parasitics, Ch of 3.64 pF, divided by 40). At 781 transfers a second this is 440 nV/rtHz at 1 Hz, falling as 1/f (44 nV/rtHz at 10 Hz), and 0.6 uVrms from 0.5 to 150 Hz (hand estimate). The sampled amplifier noise that folds down from its 6.8 kHz bandwidth adds 15 nV a step, less than kT/C. The density at a frequency f is (1/40) sqrt(8 pi kT fc / Ch) / (2 pi f) whatever Cs and the update rate, so it can only be lowered by a lower corner (as the square root), a larger Ch, a smaller fine unit (a finer coarse step) or gain ahead of the sampling capacitor (as the square root of that gain). Holding the fine state through a burst (no update after acquisition, a corner of zero) removes it altogether and leaves the droop below.

**Leakage on the integrator's virtual ground.** With upd running, the integrator balances any leakage I into its virtual ground by a standing output difference of I / (Cs fs): 1 pA at 85 C gives 100 mV, twice the 50 mV allowed. With the fine state held and no update, the same 1 pA makes vfine droop by I / Ch, 0.27 V/s, which is 6.9 mV/s at the input. The switch junctions on that node must face vref (as those of the summing nodes do, R15) or cancel.

**Power.** The servo draws 3.05 uA from vdd (0.5 uA each for the OTA's reference, tail and second stage, 1.25 uA for the comparators and their reference, 0.3 uA in the ladder), and the coarse units at full code take 2 x 1.55 pF x vdd squared x 50 kHz, 0.5 uW at 1.8 V: about 6 uW in all (estimate), against the 15.7 uW left under the active power row at tt.

**Corners.** servo_static, servo_wakeup and noise_servo have run at tt only, and the whole servo on its schematic only. The window and the step are ratios of vdd and of capacitors, and the block runs above hold at slow and fast, but the wake-up at slow, where today's takes 262.5 us, is still to be shown, and the noise at X6 misses its row at full code (above).

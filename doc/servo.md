# DC servo

The servo removes the electrode's differential half-cell offset, up to 300 mV either way, before the gain of 40 turns it into a saturated output. It works with charge. At every chopper edge the input chopper moves each Cin plate by the offset Vos, which puts Cin·Vos on each summing node. The servo puts the opposite charge on the summing nodes at the same edges, from two kinds of capacitor whose bottom plates are switched in step with the chopper phases:

- a coarse binary DAC of 50 fF units whose plates swing from vss to vdd, set by a held 5-bit code and a sign;
- one fine unit of 200 fF a side whose plate swings between vref (vdd/2) and vfine, the output of a switched-capacitor integrator of the differential output.

The coarse code takes the offset to within half a step (5 to 6 mV at the input), and the fine loop takes the rest to zero and follows slow drift. Two comparators tell the logic when vfine nears either end of its range. The servo is placed beside halec_core and reaches it at sump, sumn, outp and outn, so no file of the core changes.

```
 outp, outn --> Cs (slow 9.2 fF / fast 2.9 pF) --> integrator (Ch 7.3 pF) --> vfine --+--> window comparators --> above, below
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
| spice/halec_servo_int.spice | sampling capacitors and switches, integrator capacitor and reset, two-stage OTA with a chopped mirror |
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

The loop gain of the fine path is simple because 40 x Cf/Cin = 1. One transfer of a sampling capacitor Cs moves vfine by g = Cs/Ch of the differential output, and the offset that the fine unit removes by the same fraction of what is left. In acquisition the fast capacitor transfers once a chopper period with g near 0.38, a time constant of about 2.1 periods (42 us). In normal operation the slow capacitor transfers only in update windows of one clk_ref tick every 64 ticks, which hold 1.53 chopper periods on average, so there is one slow transfer every 64 chopper periods (781 a second) and the high-pass corner is g x 781 / 2 pi. The slow capacitor is the kit's smallest MIM (9.2 fF, about 12 fF with its switches), so Ch is what sets g. With Ch = 7.3 pF, g is 1.6e-3 and the corner about 0.2 Hz, which leaves the 0.5 Hz row a margin of more than two at every corner with the control's 64-tick window.

## The integrator

The integrator is a two-stage OTA (PMOS pair, NMOS mirror, NMOS common-source second stage with Miller compensation) around Ch. Two details keep its own errors away from the summing nodes.

The mirror is chopped. Its two stacks take turns as the diode, and a latch of two kit NOR gates turns them at the start of each phase (set by phi1, reset by phi2, which also covers the reset mode). The mirror's offset and flicker therefore reach vfine as a square wave in step with the phases, about 1.5 mV peak to peak at vfine at tt. The sump fine unit takes vfine in phase 1 alone and the sumn unit in phase 2 alone, so the square wave reaches both summing nodes with the same sign and cancels in their difference, as a common-mode charge. The chopper turns at the start of a phase and never at its end, because the end of phase 2 is where the transfer switches open and the fine units sample vfine.

The pair is not chopped. A chopper ahead of the pair would swap the pair's gate capacitance (a few pF) between the virtual ground and vref at 50 kHz. That is a switched-capacitor resistor of a few megaohms on the virtual ground, and with the OTA's finite gain every millivolt of vfine away from its null drives a current through it, so the integrator leaks (see doc/design_notes.md). The pair keeps its flicker, which is small because its gates are 640 um2 each.

Every device on the virtual ground (sum) has its wells at vref, and the transfer switches and the reset are T-switches whose middle node is tied to vref while they are open. The junctions and the channels on sum then see only the OTA's error, not the substrate, vdd or an output level, and the leakage at 85 C no longer needs a standing output to balance it. The inner NMOS of the slow transfer switch is 1.65 um wide, so that its channel charge cancels that of its PMOS partner (0.42/0.35) when the switch opens. Ch is four of the kit's largest MIM units (7.3 pF). The fast capacitor is 2.9 pF, so that the acquisition keeps g near 0.4.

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
- At every wake-up, fine_rst follows rst_sum, acq is high from the release of rst_sum for a fixed count of ticks (8 ticks, 244 us, covers 6 time constants), and then acq falls and upd starts its windows. In servo_wakeup the output was settled 358.5 us after the enable edge, so the wake-up keeps ready at tick 15 as long as the electrode's offset moved by less than about 7 mV in power-down (the fine unit's window).
- At the first wake-up after cal, the code is found by a binary search on the signed code (sign and code together, -31 to +31) with the window flags as a three-way comparison. For each trial the integrator is reset for a tick and acquires for three more: above means that vfine has to supply a positive residue beyond the window, so the signed code goes up, below means that it goes down, and neither ends the search. Six trials of 4 ticks take about 0.75 ms, and ready is raised after the last one, so this wake-up is longer than 500 us.
- After ready, the code never changes, because a coarse step moves the input by 10 to 12 mV. If above or below rises in normal operation, the logic raises a status flag (servo_ok low) and the microcontroller can power down and call cal.
- en_servo follows bias_en, and upd and acq are low in power-down.

The code registers leak in power-down. Six flip-flops and the flag at about 18 nA each at ff, 100 C by the kit's Liberty add about 130 nA to today's 184.6 nA, and the servo's own kit cells (27 cells) about 100 nA, inside the 500 nA row but no longer with a wide margin. Latches instead of flip-flops, and fewer kit cells in the integrator's clock decode, would bring that down.

## Figures

All figures below are from the schematic, each from its own run of `signoff sim` on the netlists of the commit that adds them, with the core, bias and clock generator as their schematics (run servoana). tt is the configuration's own corner. The other corners come from a copy of signoff/halec_servo.toml kept outside the repository, to which the locked limits' slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low) and the crossings X5 (ff, 1.98 V, 85 C, high) and X6 (ff, 1.62 V, 85 C, high) were added. CPU is the run's user time on one thread.

| Bench | Figure | slow | tt | fast | Limit |
|---|---|---|---|---|---|
| servo_corner | gain of one slow transfer | 1.83e-3 | 1.64e-3 | 1.47e-3 | |
| servo_corner | high-pass corner, one window every 64 ticks | 0.228 Hz | 0.204 Hz | 0.183 Hz | at most 0.5 Hz |
| servo_corner | output at which the slow updates stand still | +47.1 mV | -1.25 mV | -66.3 mV | 50 mV (as servo_settled_output) |
| servo_corner | acquisition gain a period, time constant | 0.403, 38.8 us | 0.380, 41.8 us | 0.378, 42.2 us | |
| servo_corner | CPU | 4.3 min | 4.1 min | 4.0 min | |
| servo_static | settled output, +300 mV and -300 mV, code 27 | - | -3.98 and +3.36 mV | - | 50 mV |
| servo_static | gain of a 1 mV step, worst of the two | - | 0.89 % (40.14 and 39.65 V/V) | - | 2 % |
| servo_static | CPU | - | 6.7 min | - | |
| servo_window | comparator edges about vref, against vdd/6 | +257.3, -253.2 mV (270), 6.2 % | - | +317.1, -310.8 mV (330), 5.8 % | 10 % |
| servo_window | reach of vfine, in coarse steps | 1.42 | - | 1.23 | at least 1 |
| servo_window | CPU | 5.7 min | - | 4.8 min | |
| servo_wakeup | enable edge to the output within 4 mV of its final level, 300 mV, code 27 held | - | 358.5 us | - | 500 us |
| servo_wakeup | output at the end of the run, ready's tick | - | +2.47 mV, tick 15 | - | 50 mV, tick 15 |
| servo_wakeup | CPU | - | 5.9 min | - | |
| servo_powerdown | servo's supply current in power-down, code 27 held, 85 C | - | - | 7434 nA | |
| servo_powerdown | macro and servo together | - | - | 7617 nA (macro 183 nA) | 500 nA |
| servo_powerdown | CPU | - | - | 2.9 min | |

The standing output at slow and fast is the charge that the slow transfer switch leaves on the virtual ground when it opens, divided by the slow capacitor. The inner NMOS was widened until its channel charge cancelled the PMOS's at tt (-57, -32 and -7 mV with 0.42, 1.0 and 1.5 um), but the two channel charges do not track over the corners, so fast is 16 mV past the 50 mV of the settled-output row. With the leakage gone, injection is what is left, and it must be cancelled by device type (a half-size dummy of each type on the virtual ground, clocked in antiphase) before the servo is signed off. The servo_static runs hold no update window, so they do not see it.

The runs marked "-" did not fit in the time of this pass (servo_static and servo_wakeup at slow and fast, servo_window at tt).

## Noise

The noise_servo bench is the noise bench with the servo placed and every switch held in phase 1 (estimate from .noise, as every noise figure of the macro). noise_split takes the coarse DAC's devices and the integrator's mirror and mirror chopper at 50 kHz, and the integrator's pair and second stage at 1 Hz. The bench holds the integrator in its reset, a follower of vref, where the OTA's noise reaches vfine with a gain of one. While the integrator holds, that gain is 1 + Cgate/Ch, with Cgate the share of the pair's gate capacitance that loads the virtual ground, so the pair's share below reads low by up to about 20 % (estimate, with Cgate near 1.4 pF against 7.3 pF).

| Servo code | Capacitance added a side | tt, 50 kHz | tt, 1 Hz | X5, 1 Hz | X6, 1 Hz |
|---|---|---|---|---|---|
| no servo (noise bench) | - | 37.44 | 39.16 | 45.94 | 47.72 |
| 0 | 0.2 pF (fine unit) | 38.35 | 42.55 (+8.7 %) | | |
| 8 | 0.6 pF | 39.85 | 43.77 (+11.8 %) | | |
| 16 | 1.0 pF | 41.37 | 45.04 (+15.0 %) | | |
| 31 | 1.75 pF | 44.20 | 47.43 (+21.1 %) | 55.43 (+20.7 %) | 57.64 (+20.8 %) |

All figures are in nV/rtHz, each run 0.1 CPU-minutes. Against the first cut, the 1 Hz figure at full code falls from 52.3 to 47.4 at tt (the first cut's netlist on the repaired bias) and from 65.0 to 57.6 at X6, and X5 reads 55.4, so the row's 60 now holds at full code at both crossings. At X6 the pair gives 11.5 nV/rtHz of it and the NMOS cascodes of stage 1 23 nV/rtHz. The rest of the rise is the noise gain of the capacitance that the servo adds to the summing nodes, which the code sets and the integrator cannot change. The 10 % aim is therefore met at 1 Hz only for codes up to about 4 (45 mV of offset at 1.8 V), and at 50 kHz up to about code 15.

With codes 0, 8 and 16 the X6 runs read 414 to 1585 nV/rtHz at 1 Hz, nearly all of it from the main bias and the integrator's bias devices. The bench tied the plates of clear bits to the servo's own vref through 1 GOhm, and at 85 C the open switches' leakage through those ties is suspected of moving the ladder and the OTA's operating point. Ending the ties on a source of the bench's own at vdd/2 should remove it, which is still to be run.

## Noise of the slow update path

.noise cannot see the noise that the switched capacitors sample. Each slow transfer puts a charge of variance 2 kT Cs on Ch, so vfine performs a random walk, which the loop itself bounds below its corner fc. The input-referred density above the corner is

    vn(f) = (1/40) sqrt(8 pi kT fc / Ch) / (2 pi f)

whatever Cs and the update rate, because fc = (Cs/Ch) x 781 / 2 pi. Integrated from 0.5 to 150 Hz with the loop's shaping 1/(f^2 + fc^2), the variance is

    vrms^2 = (1/1600) x 2 kT / (pi Ch) x (atan(150/fc) - atan(0.5/fc))

At tt, with Ch = 7.27 pF (four 30 um units at 2 fF/um2) and the measured fc = 0.204 Hz, 2 kT / (pi Ch) = 3.63e-10 V2, the bracket is 1.569 - 1.183 = 0.387, and vrms = 0.30 uV. The step of one transfer is sqrt(2 kT Cs)/Ch/40 = 34 nV at the input with the effective Cs = g Ch = 11.9 fF, and vn is 215 nV/rtHz at 1 Hz and 21 nV/rtHz at 10 Hz. At slow (233 K, Ch high by 11.5 %, fc = 0.228 Hz) the same arithmetic gives 0.26 uVrms, and at fast (358 K, Ch low by 11 %, fc = 0.183 Hz) 0.33 uVrms. The sampled noise of the OTA adds about 5 % to the variance (its 6.8 kHz bandwidth folded into each transfer, about 15 nV a step against kT/C), and the OTA's unchopped error in phase 2, which the transfers take as an output offset, adds about 10 nVrms below the corner. Every corner is within the 1 uVrms limit. The first cut, with Ch = 3.64 pF and fc = 0.44 Hz, gave 0.6 uVrms.

## Open problems

**Injection of the slow transfer switch.** The standing output in normal operation is +47.1 mV at slow and -66.3 mV at fast (servo_corner, above), against 50 mV. It must be cancelled by device type, with dummies on the virtual ground.

**Leakage on the integrator's virtual ground.** Every junction and channel on sum now faces vref. The first cut's -12.4 mV at fast came from about 0.12 pA. What is left at 85 C is no longer visible under the injection above, and must be shown once that is cancelled, with gmin at 1e-15 or less.

**Power-down current.** servo_powerdown (whole macro and the servo on a supply source of its own, 210 us after en falls from a settled active period, fast, 85 C) reads 7.43 uA for the servo alone, fifteen times the macro's 500 nA row. It is not from this pass: the first cut's integrator in the same bench reads 7.28 uA (a scratch run of the same deck). The servo draws the same 7.4 uA at the start of the record, before en ever rises, so it is a static path with the bias off, not a state left by activity, and its cause is still to be found. The kit cells' junction leakage (27 cells, about 100 nA at ff, hot by their Liberty) comes on top, because their SPICE has none.

**Power.** The servo draws about 3 uA from vdd when active (estimate of the first cut, 0.5 uA each for the OTA's reference, tail and second stage, 1.25 uA for the comparators and their reference, 0.3 uA in the ladder), and the coarse units at full code take 2 x 1.55 pF x vdd squared x 50 kHz, 0.5 uW at 1.8 V.

**Corners.** servo_static and servo_wakeup have still to run at slow and fast, and the whole servo on its schematic only.

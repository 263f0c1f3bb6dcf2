HALEC plan review
=================

The plan was reviewed by reading, before any circuit existed, against the specification alone. Each row below is a fault that the review could show with a worked case, the fix taken into the plan, and the bench or run that now covers it. The figures in the last column of this first table come from the CI run of commit 4c1444e (`signoff run signoff/halec.toml`), on the first cut's schematic, in the order tt, slow, fast. The README gives the figures of the current design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Charge trapped on the summing nodes at reset release (Cin Vin + Cfb Vout, 80 to 260 fC) gives 9 to 37 mV at the pair, which only the pseudo-resistors remove.
     - blocks wake-up at slow
     - Both phases of chop_in and chop_fb are closed while rst_sum is high, and chopping starts at the first clk_chop edge after rst_sum falls.
     - wakeup (246, 284, 222 us) and wake_output (398.8, 398.3, 398.8 mV) at every corner, function_typical (39.88 V/V at tt)
   * - R2
     - A pfet_01v8 pair needs about 0.95 V of Vsg at ss, -40 C, which leaves the tail 0.22 V with vcm_in at 0.45 V.
     - blocks rows at slow
     - pfet_01v8_lvt pair with vcm_in near 0.45 V from a replica in halec_bias.
     - headroom bench with the summing nodes 0.2 V up (106, 65, 103 mV). The bench uses ideal bias currents and a fixed vcm_in of 0.45 V. The crossing corners have not been run.
   * - R3
     - An NMOS second stage puts the first-stage output near 0.4 V at ff, 85 C, below what sink, switch and cascode need.
     - eats the gain margin at fast
     - PMOS common-source second stage, sinks at a gm/ID near 8.
     - headroom bench (103 mV at fast), gain_100hz at fast (39.86 V/V)
   * - R4
     - Standard-Vt transmission gates reach megaohms at ss, 1.62 V, -40 C with the input at vdd/2.
     - blocks gain and noise at slow
     - lvt transmission gates sized for 3 kOhm (input) and 30 kOhm (feedback) at slow.
     - switches bench (input 0.63, 2.07, 0.44 kOhm), noise_50khz at slow (39.5 nV/rtHz), gain_100hz at slow (39.79 V/V)
   * - R5
     - Weak-inversion CMFB pairs lose their gain with 200 mV on each output.
     - eats the output swing
     - Resistive average of the outputs into one pair.
     - stability bench with 400 mV between the outputs (pm_common_mode 90.1, 90.1, 90.7 deg, the worse of rest and 400 mV), wake_output
   * - R6
     - NMOS cascode mismatch sits after the demodulator and is not chopped.
     - blocks the offset row
     - Cascodes of at least 20 um2 and saturated sinks.
     - offset row (0.33 to 40.3 uV over 10 samples), headroom bench
   * - R7
     - Sink flicker noise at 50 kHz was left out of the budget.
     - blocks the noise row if sinks are small
     - Sinks of at least 300 um2 each.
     - noise_50khz (38.6, 39.5, 38.2 nV/rtHz, estimate with the switches static)
   * - R8
     - Input settling through Rs + Ron costs 0.28 % of gain per 10 kOhm.
     - eats the gain margin
     - Input switch Ron of at most 3 kOhm.
     - gain_100hz (39.86, 39.79, 39.86 V/V), switches bench
   * - R9
     - An always-on start-up sense leg fights the power-down clamp at ff, 85 C.
     - blocks powerdown_current
     - Start-up injector and sense leg gated by bias_en.
     - powerdown_current at 85 C (1.2, 0.75, 6.8 nA), startup bench (13.0, 14.9, 11.7 us)
   * - R10
     - A supply ramp with en high leaves the flip-flops at random.
     - misbehaviour no row sees
     - en must be low while vdd ramps, with a weak pull-down in the macro.
     - startup bench with a supply ramp and bias_en high (13.0, 14.9, 11.7 us, the ramp case is the worst). The sequencer's reset test in Icarus drives en from unknown and from 1 to 0, with clk_ref running and stopped: reset_unknowns 0 (logic bench, CI run of commit 70a5678).
   * - R11
     - A true 50 Hz CMRR and long model runs would take about 265 CPU-minutes.
     - misses the CI aim
     - A settled common-mode step stands for 50 Hz, short model runs, faults on short benches.
     - CI time: 37.6 minutes on 8 cores and 185 CPU-minutes for make check, with the model bench at three corners (1.5 to 2.1 minutes a run), the flow (2.0) and three planted faults in signoff/halec.toml, run of commit 70a5678; a second run on 2f4a291 took 203.7 CPU-minutes, just over the budget (README)
   * - R12
     - Bias and MIM spread put the fast-corner bandwidth near 12 kHz.
     - minor
     - Cm of about 24 pF a side.
     - bandwidth row (6.66, 4.98, 8.54 kHz)

Review of the first cut
-----------------------

The first transistor-level cut was reviewed again by reading its netlists and benches and by short simulations outside CI. The cases below were found there, and two more come from a second reading of the plan (P1 and P2). The figures in the last column are from the runs named in the README's results table unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The NMOS cascodes sit after the demodulator and see the L = 0.5 um pair's own conductance, so their mismatch returns as offset (39 uV sigma over 30 seeds).
     - blocks the offset row in production
     - Pair at L = 4 um in its own well at the tail, cascodes of 16/8 um, g_fold/gm1 from 0.044 to 0.0067 at tt (0.0060 to 0.0077 over the corners and two crossings, headroom bench, schematic).
     - offset row (10 seeds in CI), the make target offset100 and doc/offset_100seeds.md (run on six seeds only, so 4 sigma from 100 seeds is still open)
   * - R14
     - The same cascodes bring their flicker noise back into the band, which the 50 kHz row cannot see.
     - defeats the chopper
     - As R13.
     - own row noise_1hz (estimate from per-device .noise, benches/noise_split.py, with vcm_in's bias block taken at 50 kHz because vcm_in enters at the summing nodes). Met on the extracted core at every corner (46.8, 43.5, 55.9 nV/rtHz, CI run of commit 70a5678) and at the crossings (59.8 nV/rtHz at X1 the highest, doc/crossings.md, schematic).
   * - R15
     - A reset switch's junction leaks to the substrate at 85 C, and the pseudo-resistor cannot carry it, so the summing nodes drift by 0.2 V in seconds.
     - fails hot, seconds after wake-up
     - Pseudo-resistors in a well at vcm_in, reset switches in an isolated p-well at vcm_in, so every junction on a summing node faces vcm_in. The pseudo-resistors carry 28 to 1367 times the first cut's 0.28 pA leak at 85 C.
     - own row summing_node_balance (sumbal bench, gmin 1e-16, at 85 C, every corner)
   * - R16
     - vcm_in from vdd/2 less a PTAT drop falls to 0.33 V at hot, low supply, and the pair leaves saturation with the -0.2 V step.
     - blocks rows at hot, low supply
     - vcm_in is the folding-node level from a replica follower, plus a PTAT lift, less a replica of the pair's Vsg.
     - headroom row on the real bias with both step directions (schematic configuration signoff/halec_blocks.toml), crossings X1 and X2 in doc/crossings.md
   * - R17
     - The loop gain above 1 kHz was numerical noise at cold corners, and the margin routine took the last crossing.
     - a figure that is not true
     - Middlebrook's double injection with zero-volt probes; a loop gain that crosses unity more than once or does not fall monotonically from 3 to 1/3 fails the measurement (tests in tests/test_measure.py).
     - pm_differential and pm_common_mode at every corner; 90.3 and 88.9 deg at ff, 1.62 V, -40 C (schematic, before the new first stage)
   * - R18
     - Trapezoidal integration and PULSE sources lost the sequencer's state at some clk_ref edges.
     - a false failure, logic that cannot be trusted
     - Gear integration in every bench that holds the sequencer and in the logic block benches, clock and enable sources as PWL with 0.2 ns corners along each edge (benches/clocks.inc), measure.py accepts equal times and refuses time that goes back. closed_loop and mismatch, which hold only the clock generator, integrate with trap for CI time and fail unless phase 1 rises once a chopper period through their window.
     - own rows ready_tick_wakeup, ready_tick_function and ready_tick_power (15 at every corner run) and wakeup_fast_cold (ff, 1.98 V, -40 C)
   * - R19
     - The kit's cell SPICE has no junction areas, and the powerdown bench never left power-down.
     - a figure that is not true
     - The kit cells of the sequencer and the clock generator are simulated from their extracted layout; the powerdown bench wakes the macro, drops en once the output has settled, and averages the last 100 us.
     - powerdown_current at 85 C, every corner
   * - R20
     - A newcomer met a missing PDK_ROOT default, a make check without pytest, no tool versions, a demo that overwrote a committed plot, redefined kit cells and failed gmin stepping.
     - friction
     - PDK_ROOT default in the Makefile, make check installs its packages, tool versions in the README, the demo plot in build/ (make plots refreshes doc/), kit cells listed once, so each is defined once.
     - a fresh-clone run of .ci/run with an empty home folder. The gmin-stepping notes were not chased bench by bench.
   * - R21
     - An en-low pulse of 0.15 to 0.4 ns cleared some registers and not others, with ready left high.
     - ready high over a corrupted output
     - halec_deglitch, an RC filter of about 8 ns into a Schmitt trigger, ahead of every clear: a pulse gives no clear or a full-swing one of at least 4.8 ns.
     - own rows en_partial_clears (0.1 to 5 ns and 40 ns on the filter, sequencer and clock generator cells) and en_filter_runts (0.1 to 40 ns on the filter)
   * - P1
     - When en falls, the first-stage outputs float and the Miller capacitors pull them down, so the second stage conducts into the output pull-downs.
     - blocks powerdown_current
     - Already in the first cut: PMOS clamps pull o1p and o1n to vdd in power-down. The powerdown bench now makes the transition from active operation.
     - powerdown_current at 85 C, every corner; the drawn stage's own row stage2_powerdown_clamp in signoff/halec_core.toml
   * - P2
     - The crossing runs of the plan left out fast, hot and low supply.
     - a corner no run covers
     - X1 (ff, 1.62 V, 85 C) is among the crossings.
     - make crossings and doc/crossings.md

Review of the drawn core
------------------------

The design that first gave SIGNOFF PASS on every configuration, with the core drawn as seven cells, was reviewed again from a fresh clone, by reading the netlists, benches and layout, and by short runs on the extracted cells and a flat extraction of the assembled core. The cases below were found there. Figures in the last column are from the CI run named in the README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - On the extracted cells the noise bench read 64.7 nV/rtHz at X6 (ff, 1.62 V, 85 C, passives high) and 60.9 at X5 (ff, 1.98 V, 85 C, high). The NMOS sinks gave 46 % of the noise power, and the bias current fell with the high-sheet poly.
     - fails the binding noise row at a legal corner
     - Part of it was the bench: the noise bench's second bias block, which feeds vcm_in alone, left its cascode-gate output open, and vcm_in rose by 0.3 to 0.7 V. The bench now loads it with a copy of the cascode reference. In the circuit, the tail went from 5 to 7 uA and the sinks to four 1 uA units a side at a gm/ID of 5.5 (two 2.8/20 um devices in series), and the cascode gate references were cut to one bias unit each, so that the active power stays under 35 uW. A shorter vcm_in lift string and NMOS cascodes of 20/8 um keep the tail's headroom and the 1 Hz flicker in hand.
     - own rows noise_50khz and noise_1hz at tt, X5 and X6 in signoff/halec_crossings.toml on the extracted blocks (46.3 and 47.7 nV/rtHz at 50 kHz, 47.8 and 49.4 at 1 Hz at X5 and X6), the locked and own noise rows at tt, slow and fast (38.7, 35.6, 41.5 at 50 kHz), power_active (34.3 uW), and the crossing table doc/crossings.md on the extracted cells (every entry met, headroom 66.5 mV at X4 the thinnest)
   * - R23
     - noise_1hz carried each post-demodulator device's 5 kHz flicker down along its 5 to 20 kHz slope, which the path sets and not the device.
     - a figure that can be wrong either way
     - noise_1hz takes each post-demodulator device's own contribution from a .noise at 1 Hz, with the DC-path resistors raised a hundredfold and the pseudo-resistors cut off through inductive links, so that neither shunts the summing nodes (benches/noise.sp, benches/noise_split.py).
     - noise_1hz at every corner and crossing (41.5, 37.2, 46.7 nV/rtHz at tt, slow, fast), tests/test_noise_split.py
   * - R24
     - function_typical read the negative level 4 to 7.3 time constants after the reversal, so 39.67 V/V stood for a 39.87 V/V amplifier.
     - a figure that is not true
     - The negative level is a one-pole fit to the chopper-period means after the reversal (benches/measure.py, settled_level), and the bench prints the fitted time constant.
     - function_typical (39.90 V/V at tt, fitted time constant 30 us), tests/test_measure.py (settling records with known levels, a flat one, one too slow and one with two slopes)
   * - R25
     - benches/static_core.inc still added the first cut's estimated wire loads.
     - minor, a figure that is not true
     - The estimated loads are gone. The static benches take the drawn cells' extraction alone.
     - stability, noise, model

Review of the whole macro
-------------------------

The macro that gave SIGNOFF PASS with every block drawn was reviewed once more, on the extracted blocks, at the corners, the crossings and the skewed process corners at the low supply. The cases below were found there, and the figures in the first column are what was seen. The last column names the runs that cover each fix: the CI run named in the README, or doc/crossings.md (`make crossings`, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The summing nodes were released away from vcm_in. In power-down the Cin plates float, and when chop_en closed both input phases the 8 pF kicked the summing nodes, and vcm_in through the closed reset switches, by +0.49 V at slow. The replica's 0.25 uA needed tens of us to pull vcm_in back and rst_sum fell one tick later: +303 mV at ready at slow with the electrodes at vdd - 0.5 V, -252 mV at X6 with them at 0.5 V.
     - eats the common-mode range that the headroom row claims
     - halec_bias holds vcm_in with a gated follower of 1 uA while rst_sum is high (nothing in power-down), referred to the replica's own node, which joins vcm_in once rst_sum falls. rst_sum falls at tick 6 instead of 4, so the kick at tick 3 has two ticks to settle. ready stays at tick 15.
     - own row wake_summing_nodes (benches/wake_cm.sp, the electrodes at 0.5 V and at vdd - 0.5 V) at tt, slow and fast on every block's extraction, and in doc/crossings.md at X1 to X14 (8.63 mV at X10 the worst, at most 20); the wakeup rows stay met
   * - R27
     - Headroom under 50 mV at skewed corners on the extraction with the 0.2 V step: the tail 31 mV at sf, 1.62 V, 85 C, low; the replica's sink 44 mV at sf, -40 C, high; the CMFB pair 45 mV at fs, 85 C, high. The replica ran at 0.08 uA a square against the pair's 0.14.
     - margin below the own row at legal corners
     - The replica is 7.1/4 um, the pair's density, its sink has a 40/4 um mirror of its own, the lift string has 46 stripes, and the CMFB's loads and mirror are 1/1.5 um.
     - headroom_margin in signoff/halec_blocks.toml at tt, slow, fast and the eight skewed corners (schematic, since signoff reads operating points only there), doc/crossings.md at X1 to X14 (54.1 mV at X10 the thinnest), and a hand run of the headroom deck with every block's extraction substituted (50.78 mV at sf, 85 C, low the thinnest; the README says why it is not a CI row)
   * - R28
     - noise_1hz left out every resistor: noise_split kept only vectors named onoise.*, and ngspice names a resistor's onoise_r.*, so the electrodes and every poly resistor were dropped (41.5 read 42.3 at tt).
     - a figure that is not true
     - noise_split reads every contribution: transistors, the kit's poly resistors summed per instance, and top-level resistors, each with its thermal and flicker parts, a missing thermal part failing; the electrodes count in the 50 kHz group.
     - noise_1hz at tt, slow, fast, X5 and X6; tests/test_noise_split.py (a resistor vector in each group, a flicker part read, a missing thermal part and a flicker above the total failing)
   * - R29
     - The macro's views fell short of an integrator's: no SYMMETRY and no antenna data in the LEF, signal pins off the metal2 and metal3 track pitch (MPL-0002, DRT-0419), no pin shapes in the GDS, a power grid that dropped 178 via4 cuts inside the macro, and the digital row's guard ring tied to vss through one via stack.
     - friction and risk at integration
     - Outline on the site grid and the metal3 pitch, every signal pin on a metal3 track, pin shapes (purpose 16) and labels for every port, SYMMETRY X Y, antenna gate and diffusion areas per pin from the flat extraction, supply pins only on the metal4 sides of the rings with metal5 blocked elsewhere, and the guard ring tied by 100 via stacks under a metal4 overlay.
     - signoff's lef check and the macro's DRC and LVS in signoff/halec_core.toml; `make integration` (outside CI): 8 of 8 pins on track, no MPL-0002 or DRT-0419, 0 route violations, 76 via4 on the macro's supply pins and none elsewhere inside it
   * - R30
     - The datasheet gave no simulator settings for the macro's netlist, and its input resistance without a condition.
     - wrong figures at integration
     - An application note names the benches' settings; the resistance is stated for the nominal Cin.
     - tests/test_datasheet.py

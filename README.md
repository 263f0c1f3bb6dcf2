# HALEC

HALEC is a chopper-stabilized, capacitively coupled instrumentation amplifier for the ECG and EMG front end of a SKY130 microcontroller. It amplifies the electrode voltage by 40 (8 pF input capacitors over 200 fF feedback capacitors, all cap_mim_m3_1), runs from one 1.62 to 1.98 V supply over -40 to 85 C, and has a power-down pin (en) with a wake-up time fixed by a count of the 32.768 kHz reference clock.

The electrode voltage is chopped at 50 kHz ahead of the input capacitors, demodulated at the low-impedance folding nodes of a PMOS-input folded cascode, and chopped again ahead of the feedback capacitors. The Miller second stage integrates what the demodulator leaves at 50 kHz, so the input pair's offset and flicker noise stay out of the signal band. A small sequencer brings the macro up in a fixed order: bias on, summing nodes held with both phases of every input and feedback switch closed, chopping started, ready raised. An RC filter and a Schmitt trigger on en make sure that a glitch on the pin clears every register or none.

```
            electrode model                      halec_core (drawn)
 inp --2k--+                 +--------+  sump  +-------------------------+
           |  halec_chop_in  | Cin x2 |--------| halec_stage1: PMOS      |      +--------------+
 inn --2k--+  (lvt TG)       | 40 u.  |  sumn  | folded cascode, demod.  |----->| halec_stage2 |---+--> outp
                             +--------+--------| at the folding nodes    |      | PMOS CS,     |---|--> outn
               halec_pseudores + reset|        +-------------------------+      | Miller       |   |
                         to vcm_in    |                 ^ halec_cmfb: resistive average, one pair <-|
                                      +---- Cfb x2 (1 unit) <--- halec_chop_fb (lvt TG) <-----------+
 clk_chop --> halec_clkgen (non-overlap, gated, reset mode) --> phases to every chopper
 en --> halec_deglitch --> halec_seq (clk_ref) --> bias_en, rst_sum, chop_en, ready
 halec_bias (beta multiplier, gated start-up, vcm_in from a replica of the pair) --> bias currents, vcm_in, vcm_out
```

## Results

Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The power-down current and the summing-node balance are taken at 85 C at every corner.

All figures below come from `make check` in a run of `.ci/run` on a fresh clone of commit 22eb0e7 with an empty home folder (`signoff run` on signoff/halec.toml, signoff/halec_blocks.toml, signoff/halec_core.toml, signoff/halec_crossings.toml and signoff/halec_servo.toml). Every bench of signoff/halec.toml simulates the extraction of every block that it uses (Magic, capacitance only): the seven cells of the core, the bias, the en filter, the clock generator and the sequencer, which the stock flow routed. The blocks are joined by the schematics of halec_core and halec, so the wiring between them is not in these runs (see Layout and doc/wiring.md). The headroom row reads each transistor's operating point by its instance path, which signoff's runs on the extraction do not keep (see Open items), so it runs in signoff/halec_blocks.toml on the schematic, at tt, slow, fast and eight skewed corners. The model column holds the real-number model's own figure for the same row at tt, slow and fast, with parameters from block runs of the transistors at that corner (model bench of the same run). Limits are the specification's, except the rows marked as the project's own.

| Row | Figure | tt | slow | fast | Model (tt, slow, fast) | Limit | Unit |
|---|---|---|---|---|---|---|---|
| gain_100hz | closed_loop.gain_100hz | 39.89 | 39.77 | 39.92 | 40.05, 40.05, 40.06 | 39.2 to 40.8 | V/V |
| bandwidth | closed_loop.bw_hz | 6820 | 5811 | 8219 | 6911, 5819, 8331 | at least 2000 | Hz |
| noise_50khz | noise.vn_50khz (estimate, switches static) | 38.7 | 35.6 | 41.5 | - | at most 60 | nV/rtHz |
| offset | mismatch.vos_uv, 10 samples | 0.20 to 8.41 | - | - | - | at most 100 | uV |
| wakeup | wakeup.t_wake_us | 303.5 | 322.0 | 285.0 | 302.1, 321.1, 284.6 | at most 500 | us |
| power_active | power.p_active_uw | 34.8 | - | - | - | at most 50 | uW |
| powerdown_current | powerdown.i_pd_na, at 85 C | 47.5 | 33.0 | 184.8 | - | at most 500 | nA |
| cmrr_50hz (stretch) | mismatch.cmrr_50hz_db, 10 samples | 114.6 to 133.1 | - | - | - | at least 80 | dB |
| function_typical | function.gain_vv (settled level fitted after the reversal) | 39.90 | - | - | - | 39.2 to 40.8 | V/V |
| wake_output | wakeup.vout_final_mv | 399.0 | 397.9 | 399.2 | - | 392 to 408 | mV |
| pm_differential | stability.pm_dm_deg | 90.5 | 90.6 | 91.6 | - | at least 60 | deg |
| pm_common_mode | stability.pm_cm_deg | 90.4 | 90.3 | 90.8 | - | at least 60 | deg |
| bias_startup | startup.t_start_us | 14.8 | 17.6 | 13.1 | - | at most 50 | us |
| model_gain | model.gain_error_pct, model against a chopped transient of the transistors | 0.40 | 0.62 | 0.34 | - | at most 1 | % |
| logic_bench | logic.bench_failures, sequencer bench around the model | 0 | - | - | - | 0 | |
| logic_reset | logic.reset_unknowns, Icarus | 0 | - | - | - | 0 | |
| flow_violations | flow.route_violations, the sequencer's netlist through the stock OpenROAD flow | 0 | - | - | - | 0 | |
| flow_setup_slack | flow.setup_slack_ns, slow and fast Liberty, 5 % derate | 12206.0 | - | - | - | at least 0 | ns |
| flow_hold_slack | flow.hold_slack_ns, slow and fast Liberty, 5 % derate | 0.080 | - | - | - | at least 0 | ns |
| model_own_gain, model_bandwidth, model_wakeup (own) | model.gain_vv, model.bw_hz, model.t_wake_us | | | | in the model column | as gain_100hz, bandwidth, wakeup | |
| noise_1hz (own) | noise.vn_1hz (estimate, resistors counted) | 42.4 | 37.9 | 47.6 | - | at most 60 | nV/rtHz |
| summing_node_balance (own) | sumbal.balance_mv, at 85 C | 9e-7 | 4e-6 | 1e-7 | - | at most 50 | mV |
| headroom_margin (own, schematic) | headroom.margin_mv; at the eight skewed corners (sf and fs, 1.62 V, 85 and -40 C, passives low and high) 54.1 to 104.8, least at sf, -40 C, high | 105.0 | 78.2 | 94.5 | - | at least 50 | mV |
| wakeup_fast_cold (own) | wakeup.t_wake_us, fast at -40 C | - | - | 281.0 | - | at most 500 | us |
| ready_tick_wakeup, _function, _power (own) | ready's clk_ref tick | 15 | 15 | 15 | - | exactly 15 | |
| wake_summing_nodes (own) | wake_cm.sum_worst_mv, mean of sump and sumn less vcm_in at ready, electrodes at 0.5 V and vdd - 0.5 V | 0.62 | 7.70 | 3.50 | - | at most 20 | mV |
| en_partial_clears (own) | en_pulse.partial_clears | 0 | 0 | 0 | - | 0 | |
| en_filter_runts (own) | en_filter.runts | 0 | 0 | 0 | - | 0 | |
| input_switch_ron (own) | switches.ron_in_kohm | 0.63 | 2.07 | 0.44 | - | at most 3 | kOhm |
| feedback_switch_ron (own) | switches.ron_fb_kohm | 4.3 | 16.5 | 2.8 | - | at most 30 | kOhm |
| clock_nonoverlap (own) | clkgen.nonoverlap_ns | 18.8 | 33.3 | 13.3 | - | at least 2 | ns |
| clock_modes (own) | clkgen.mode_errors | 0 | 0 | 0 | - | 0 | |
| sequence_order (own) | seq_cells.order_errors | 0 | 0 | 0 | - | 0 | |

signoff/halec_crossings.toml holds the noise rows at the hot, fast corners with high passives, on the same extracted blocks (same run):

| Row | tt | X5 (ff, 1.98 V, 85 C, high) | X6 (ff, 1.62 V, 85 C, high) | Limit | Unit |
|---|---|---|---|---|---|
| noise_50khz (own) | 38.7 | 46.3 | 47.7 | at most 60 | nV/rtHz |
| noise_1hz (own) | 42.4 | 48.7 | 50.2 | at most 60 | nV/rtHz |

The drawn blocks' own rows in signoff/halec_core.toml (same run, extracted cells): capacitor array 20,972 um2 (at most 23,000), assembled core 119,202 um2 (at most 121,000), Cin/Cfb of the extracted array 0.12 to 0.15 % above 40 (at most 0.5 %), second stage 40,206 um2 (at most 45,000), bias 20,169 um2, en filter 1,311 um2, clock generator 3,188 um2 (each within its bound), CMFB averaging string 1.99 to 2.33 MOhm (1.5 to 3), second-stage power-down clamps 1.0 (at least 0.99). DRC has no error in KLayout or Magic on any of the 13 cells (the macro and the routed sequencer among them), LVS matches on all 13, and the macro's LEF passes signoff's lef check. The verdict of the run is SIGNOFF PASS for each of halec, halec_blocks, halec_core and halec_crossings, and SIGNOFF OPEN for halec_servo, whose power-down row is missed and on the pending list.

Five faults of the macro are planted, each a patch applied to a copy, and every one is caught in the run: the start-up kick's clamp on the wrong enable, drawn and in the schematic alike (bias_startup, 172.8 to 198.9 us), one Cin unit left off each summing node in the layout and the schematic alike, which passes LVS and moves the model's own gain to 39.06 to 39.08 V/V (model_own_gain), ready decoded from chop_en's tick ahead of the reset release (logic_bench, 48 failed checks), and in the layout a via missing under a row of Cin units and the feedback chopper drawn with its phases swapped (both by LVS, in signoff/halec_core.toml). The servo's control has its own planted fault, en clearing the held code, which tests/test_logic.py applies and its bench catches, with four other control faults.

The noise figures are estimates from .noise with the switches held static in phase 1, because ngspice has no periodic noise analysis. noise_1hz takes the devices ahead of the demodulator from a run at 50 kHz and the others from the bench's own run at 1 Hz, in which the DC-path resistors are raised a hundredfold and the pseudo-resistors are cut off, so that neither shunts the summing nodes. vcm_in reaches the core only at the summing nodes, ahead of the demodulator, so the noise bench gives it a bias block of its own whose devices count at 50 kHz, and a second block feeds every other line and counts at 1 Hz. Both blocks' mirrors count at 50 kHz, which makes noise_50khz a little pessimistic. The 50 Hz CMRR is taken from a settled 0.2 V common-mode step, which stands for 50 Hz because 50 Hz lies between the pseudo-resistor corner and the bandwidth.

The power-down current is taken after a settled active period, 210 us after en falls, with the kit cells of the sequencer and the clock generator simulated from their extracted layout, junctions included.

The model agrees with the transistors within 0.34 to 0.63 %, the model reading high. It holds no loss of the chopped input, such as the switches' settling and the chopper's dead time, and both are largest at slow. The flow rows come from the stock flow placing and routing the very netlist that the SPICE benches simulate (see Layout).

## DC servo (first cut, not yet in the macro)

A DC servo for electrode offsets of up to +/-300 mV is designed beside the core and judged on the schematic at tt in signoff/halec_servo.toml. It is not yet placed in the macro, drawn or wired to its control, so the macro's rows above are those of the amplifier without it. doc/servo.md gives the circuit, doc/servo_logic.md the control and doc/servo_model.md the model.

The servo cancels the offset with charge at the chopper edges. A coarse binary DAC of 50 fF units on each summing node (31 units and a sign, 10.1 to 12.4 mV of offset a step from 1.62 to 1.98 V, 314 mV at full code at 1.62 V) swings its plates between vss and vdd in step with the chopper phases, and leaves the units it does not use floating. One 200 fF unit a side, driven by a switched-capacitor integrator of the outputs, removes what the coarse code leaves and sets the high-pass corner. Two comparators flag the integrator near either end of its range. The control (rtl/halec_servo_ctl.sv) holds the coarse code through power-down in registers that en does not clear, with a complement copy that a supply ramp leaves inconsistent, so the first wake-up after a ramp runs a search.

| Row (signoff/halec_servo.toml, own) | Figure | tt (schematic) | Limit | Unit |
|---|---|---|---|---|
| servo_settled_output | servo_static.vod_worst_mv, +300 and -300 mV, code set by the bench | 3.98 | at most 50 | mV |
| servo_step_gain | servo_static.gain_error_pct, a 1 mV step | 0.89 | at most 2 | % |
| servo_corner | servo_corner.corner_hz | 0.204 | at most 0.5 | Hz |
| servo_fine_reach | servo_window.fine_reach_steps | 1.29 | at least 1 | steps |
| servo_window | servo_window.window_error_pct | 5.9 | at most 10 | % |
| servo_noise_50khz, servo_noise_1hz | noise_servo, full code | 44.2, 47.4 | at most 60 | nV/rtHz |
| servo_wakeup, servo_wakeup_output, servo_ready_tick | servo_wakeup, 300 mV, code held, fine state reacquired | 358.5, 2.5, 15 | at most 500, within 50, exactly 15 | us, mV, tick |
| servo_powerdown_current | servo_powerdown.i_total_na, the macro and the servo at 85 C | 4826 (missed, signoff/pending) | at most 500 | nA |

The power-down row is missed and listed in signoff/pending: the servo's analog part draws 4.8 uA at tt and 7.4 uA at fast, 85 C with the bias off, a static path that is not yet found. Outside CI, on a copy of the configuration with the slow and fast corners added (schematic), the corner is 0.228 and 0.183 Hz at slow and fast, but the slow transfer switch's charge injection leaves +47.1 and -66.3 mV of standing output there, against 50 mV. With the servo at full code the 1 Hz noise reads 47.43, 55.43 and 57.64 nV/rtHz at tt, X5 and X6, against 39.16, 45.94 and 47.72 without it (noise_servo and noise, schematic). The added capacitance raises the noise gain, so the 10 % aim holds only up to about code 4 (+8.7 % at code 0, +11.8 % at code 8). The model carries the servo with the figures of the first pass (corner 0.431 Hz, 0.513 uVrms of in-band activity from 0.5 to 150 Hz against 1 uVrms, `make model` at tt), and `make records` plays ecg_servo, whose offset steps between 0 and +/-300 mV from one burst to the next, through it.

The first wake-up after a supply ramp, with the control of this commit in the model, searches the code and ends its acquisition on clk_ref tick 54 (1.65 ms after en, model at tt); later wake-ups with the held code are settled by ready at tick 15 (servo_wakeup on the schematic: 358.5 us with 300 mV). A later wake-up whose offset has moved beyond the fine part's reach while powered down walks the code one step every 64 ticks after ready (see Open items).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | electrodes, common mode 0.5 V to vdd - 0.5 V |
| outp, outn | analog out | differential output around vdd/2, load 5 pF each, held at vss in power-down |
| en | digital in | power-down, active low, asynchronous, weak pull-down inside, must be low while vdd ramps; a pulse shorter than the en filter's threshold (10 to 25 ns over the corners) is ignored |
| clk_chop | digital in | 50 kHz chopper clock, 50 % duty |
| clk_ref | digital in | 32.768 kHz reference clock |
| ready | digital out | raised at tick 15 of clk_ref after en rises |

## Layout

The core is drawn cell by cell with gdstk scripts in layout/, from devices that Magic's generators of the kit draw, with the wiring drawn by hand: the capacitor array (82 units of 200 fF in a common-centroid array with a ring of dummies), both choppers, the pseudo-resistors with their reset switches in an isolated p-well, the first stage, the second stage with its Miller capacitors and the CMFB. layout/halec_core.py places the seven cells and wires them into halec_core, 534.4 x 223.1 um (0.119 mm2). The GDS is built from source by `make layout` and never committed. doc/halec_core.png shows the assembly, and doc/halec_caps.png, doc/halec_stage1.png, doc/halec_stage2.png and doc/halec_cmfb.png the cells.

signoff/halec_core.toml checks every drawn cell and the assembly: DRC in KLayout and Magic, LVS in netgen, extraction, and own rows on the drawn cells alone (areas, the array's Cin/Cfb ratio, the switches' on-resistance, the CMFB's averaging resistance, the second stage's power-down clamps). Two layout faults are planted there: a via missing under a row of Cin units and the feedback chopper drawn with its phases swapped, both caught by LVS.

The benches of signoff/halec.toml simulate the extraction of every block they use: the seven cells of the core, the bias, the en filter, the clock generator and the sequencer (the last two with their kit cells' transistors inside, junctions included). Magic extracts every finger and dummy as a transistor of its own, so `make merged` merges each schematic transistor's fingers into one device with nf, named as in the schematic, and keeps every extracted capacitance (scripts/merge_fingers.py). The clock generator's and the sequencer's extractions hold transistors that their schematics do not name, so only their parallel fingers are merged.

The wiring between the blocks is drawn and checked (DRC, LVS and extraction of halec_core and halec) but the benches join the blocks' own extractions. `make wiring` shows once what that wiring adds: it extracts the drawn macro flat and runs the whole-macro benches (wakeup, function, power) at tt on it and on the blocks' own extractions (doc/wiring.md, generated). Every row moves by 0.21 % or less, except power_active, which rises by 0.70 % (34.33 to 34.57 uW). The flat extraction puts 157 to 187 fF on each of the eight chopper phase lines, against 11 to 17 fF inside the clock generator, and 8 lines of about 0.15 pF charged to 1.8 V at 50 kHz come to about 0.2 uW, which is what the run shows.

The sequencer is placed and routed by the stock OpenROAD flow (flow/config.mk) from the very netlist that the SPICE benches simulate, the one that synth/halec_seq.tcl writes (`make seq`). Every instance and net is dont_touch and the buffering, resizing and antenna steps are off, so clk_ref still reaches one NOR2B alone. flow/run_flow.py compares the final netlist with that input, without the filler and tap cells, fails on any change, and writes the routed GDS to build/gds/halec_seq.gds (80 x 80 um, its six pins on the bottom edge). It matches build/spice/halec_seq.spice in LVS. The removal check from en to the clears is waived in flow/halec_seq.sdc for the reason written there.

layout/halec.py assembles the macro, halec, 922.76 x 291.04 um (0.269 mm2), from halec_core, halec_bias, halec_deglitch, halec_seq, halec_clkgen and the three devices of the en keeper (doc/halec.png). The core lies at the left. The bias lies right of it, and the digital row (en filter, keeper, sequencer and clock generator, turned a quarter so that its ports face down) lies at the right inside a p-tap guard ring tied to vss, which lies 438 um from stage 1 and 505 um from the capacitor array. The ring is tied along its whole length: a metal4 overlay on it joins the ring through a via stack every 6 um wherever metal2 and metal3 leave room (100 stacks on its 627 um), the vss strap beside the sequencer crosses the overlay, and metal5 jumpers carry vss over the vdd strap beside it. Every block's ports leave its bottom edge into one channel of metal2 tracks under the row, with the bias lines nearest the core and the digital lines below them. The chopper phases climb a lane beside the core into a second channel above it and enter the core from the left. vss and vdd are rings (metal5 along the bottom and top, metal4 up the sides) with pairs of metal4 straps beside the core, beside the bias and beside the sequencer, whose metal5 straps run onto them. The blocks' supply ports drop straight onto the rings. The outline is a whole number of sky130hd sites (0.46 x 2.72 um) and of metal3 pitches (0.68 um), and each signal pin's column jogs onto a metal3 track just inside its edge, so that every pin's centre lies on a track of the stock flow's grid (platforms/sky130hd/make_tracks.tcl, 0.34 um offset) in every flip of the macro. Every port is drawn as metal, a pin shape (purpose 16) over it and its label on both purposes. The supply pins are the metal4 sides of the rings, between their metal5 bars.

| Port | Edge | Metal | x of the pin's centre (um) | Gate area (um2) | Diffusion area (um2) |
|---|---|---|---|---|---|
| inp, inn | top | metal3 | 62.22, 64.26 | 0 | 10.44 each |
| outp, outn | top | metal3 | 306.34, 308.38 | 0 | 8.99 each |
| en | bottom | metal3 | 761.26 | 0.84 | 0.12 |
| clk_ref, ready | bottom | metal3 | 814.98, 819.06 | 0.25, 0 | 0, 0.43 |
| clk_chop | bottom | metal3 | 900.66 | 0.13 | 0 |
| vss, vdd | left and right | metal4 | 2.5 and 920.26 (vss), 8.5 and 914.26 (vdd), 4 um wide | - | - |

Signal pins are 0.3 x 2.04 um at the edge, and the supply pins run from 13.5 um above the bottom edge to 13.5 um below the top edge. The areas are those of `make views` on this layout, from the flat extraction.

signoff/halec_core.toml lists halec_seq and halec with the other drawn cells. A listed parent hides its children's layout only in the simulations, so each cell's own DRC, LVS and extraction run on its own GDS, and the macro's LVS flattens every block under it against spice/halec.spice. `make views` writes the LEF abstract (build/lef/halec.lef) and the blackbox Verilog (build/verilog/halec.v) with scripts/halec_views.py, from the GDS, the macro's flat extraction (`signoff extract`, Magic) and the schematic's ports, and signoff's lef check reads the LEF. Each LEF pin is a pin shape of the GDS, named by the label on it, and the script refuses an outline off the platform's site grid or off a pin layer's pitch, and a signal pin whose centre lies off its layer's tracks, reading both from the platform's own files. Metal2 to metal4 are left clear beside each signal pin. The LEF has SYMMETRY X Y, and no R90, because a quarter turn would lay the supply pins along the integrator's metal5 stripes. For every signal pin it gives ANTENNAGATEAREA (the gate area of the transistors whose gate is on the pin's net) and ANTENNADIFFAREA (the drain and source area on that net) on metal3, from the extraction. Every layer up to metal4 is blocked over the whole macro, and metal5 everywhere but in the strips along the left and right edges that hold the supply pins, so an integrator's metal5 grid stops short of the blocks and meets the macro on those pins alone.

`make integration` runs an integrator's check outside the repository (in $TMPDIR/halec_integration): tests/integration/halec_top.v, a small top with an enable register and a ready synchroniser, is placed and routed by the stock flow on sky130hd with halec as a hard macro from its LEF and GDS. The analog nets run from the top's pins to the macro's with no buffer. The macro's origin is placed on the site rows and on the metal3 tracks (tests/integration/macro_placement.tcl), and the top's grid (tests/integration/pdn.tcl) lands via4 on the macro's supply pins where its metal5 stripes cross them. The check fails if the flow fails, a report is missing, a macro pin lies on a net without wires or with its centre off a track of its layer in the routed top (from the DEF's TRACKS), a log holds MPL-0002 or DRT-0419, or the grid puts a cut inside the macro's outline off its supply pins. A run of `make integration` on this layout (1.1 CPU-minutes) reads:

| Figure | Value |
|---|---|
| route_violations | 0 |
| macro_pins_routed | 8 of 8 |
| macro_pins_on_track | 8 of 8 |
| pin_warnings (MPL-0002, DRT-0419) | 0 |
| grid_cuts_on_macro_supply_pins | 76 via4, in the strips along the left and right edges |
| grid_cuts_elsewhere_in_macro | 0 |

The flow's final power-grid check finds VDD and VSS connected. With the antenna areas in the LEF, the global router found one antenna violation and inserted one jumper, and check_antennas then found none.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block (halec_*.spice), halec_core and the top, halec |
| layout/ | gdstk scripts of the drawn cells, the assembled core and the macro, and the plot of a cell |
| rtl/ | the sequencer and the DC servo's control in SystemVerilog (doc/servo_logic.md) |
| model/ | the real-number model of the macro (halec_model.sv) with the DC servo around its control (halec_servo_model.sv, doc/servo_model.md), its parameters at tt (generated by `make model-params`), the servo's figures at tt (servo_params_tt.txt, typed in from the servo's benches) and the testbench that plays ECG-like records into it |
| flow/ | the sequencer's configuration, constraints, pin placement and run script for the stock OpenROAD flow on sky130hd |
| synth/, scripts/ | synthesis of the sequencer and its SPICE netlister, the macro's LEF and Verilog writer, the finger merge of extracted cells, the crossing runs, the offset table, the ECG-like record generator and checker, the plots and the datasheet generator |
| sizing/ | the gm/ID sweep (tables are built in build/gmid, not committed) and the sizing scripts of each block |
| benches/ | ngspice decks, one a bench, the Python measurements that take the figures from their waveforms, the model bench (model.py), the sequencer bench and reset test and the DC servo control's bench in Icarus (logic.py, logic/), and the plot configuration of the datasheet (plots/) |
| signoff/ | halec.toml (the locked rows, on every block's extraction), halec_crossings.toml (the noise rows at tt, X5 and X6), halec_core.toml (DRC, LVS and extraction of every drawn cell, the routed sequencer and the macro, with the LEF check), halec_blocks.toml (the headroom row, which reads transistors' operating points and so runs on the schematic), the locked limits, and pending, the list of what is still open |
| tests/ | pytest tests of the measurements and scripts, their inputs in tests/cases (the ECG-like records among them), the planted faults in tests/faults, and the integration top in tests/integration |
| doc/ | the datasheet, the review table, design notes, the crossing, offset and record tables, and plots |

## Running it

The project runs on the machine image of this workplace, which carries the tools below. `make deps` installs the Python packages from PyPI.

| Tool | Version used | From |
|---|---|---|
| ngspice | 45 | machine image, /usr/local/bin |
| Yosys | 0.69 | machine image, /usr/local/bin |
| Magic | 8.3.629 | machine image, /usr/local/bin |
| Netgen | 1.5.321 | machine image, /usr/local/bin |
| KLayout | 0.30.8 | machine image, /usr/local/bin |
| Icarus Verilog | 13.0 | machine image, /usr/local/bin |
| OpenROAD, OpenROAD-flow-scripts | 26Q2, as installed | machine image, /usr/local/bin and $FLOW_HOME (default /opt/orfs/flow) |
| SKY130 PDK (sky130A) | as installed | machine image, $PDK_ROOT (default /opt/pdk) |
| signoff | 1.6c | machine image, /opt/signoff |
| Python | 3.11 | machine image |
| NumPy, pytest, Matplotlib, gdstk | 2.4.6, 9.2.0, 3.11.2, 1.0.2 | PyPI, `make deps` |

`signoff` is the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

The tests, as CI runs them (packages, build from source, `signoff run` on every configuration in signoff/, the open list, and pytest):

```
make check
```

The main job on a fresh machine (the whole macro, with the sequencer as the kit's transistors, waking from power-down and amplifying both electrode polarities at tt, plotted to build/function_tt.png) is `make deps demo`. `make plots` refreshes the committed plots in doc/. Outside CI, `make crossings` runs each block's shortest bench at the crossing corners into doc/crossings.md, and `make offset100` runs the mismatch bench on 100 seeds into doc/offset_100seeds.md (`SEEDS` and `JOBS` set the count and the parallel runs).

The model alone on its committed parameters at tt is `make model`, and `make model-params` makes those parameters again from the model bench. `make logic` and `make flow` run the sequencer's bench, reset test and flow outside signoff, and `make logic` also runs the DC servo control's bench. `make servo` synthesises the servo's control alone. `make views` writes the macro's LEF and blackbox Verilog, and outside CI `make integration` places and routes the integration top with the macro and `make wiring` writes doc/wiring.md. Outside CI, `make records` plays the ECG-like records of tests/cases through the model into doc/ecg_records.md and doc/ecg_record.png, `make static_plots` and `make offset_plot` draw the datasheet's gain, noise and offset plots (part of `make plots`), and `make datasheet RUN="CI run of commit ..."` writes doc/datasheet.md from a run's build/signoff/halec/spec/values.csv.

While designing, one bench at one corner is `signoff sim signoff/halec.toml BENCH --corner tt`.

## CPU time

Each ngspice run is one thread at reltol = 1e-4. Every bench integrates with gear, except closed_loop and mismatch, which hold only the clock generator's logic, check that it chops through their whole window, and take half the time with trapezoidal integration. In the run of commit 22eb0e7 on 8 cores, `make check` took 45.0 minutes and 156.4 CPU-minutes (9275.4 s user, 110.6 s system), so a 2-core machine needs about 80 minutes. The minutes a run below are wall times of each run in that run (from the time stamps of its files), one run a core.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| closed_loop | 3 corners | 9.1 to 9.6 | 28.0 |
| wakeup | 3 corners and fast at -40 C | 4.3 to 8.1 | 27.4 |
| wake_cm (two macros in one deck) | 3 corners | 6.9 to 9.4 | 25.0 |
| mismatch | 10 samples at tt | 2.1 to 2.4 | 22.8 |
| powerdown | 3 corners at 85 C | 3.5 to 4.2 | 11.4 |
| servo_static, servo_wakeup, servo_window, servo_corner, servo_powerdown (signoff/halec_servo.toml) | tt | 4.7 to 8.9 | 33.8 |
| function | tt | 7.4 | 7.4 |
| power | tt | 6.0 | 6.0 |
| en_pulse | 3 corners | 1.4 to 1.8 | 5.0 |
| seq_cells, clkgen | 3 corners each | 0.4 to 0.8 | 3.6 |
| stability, noise, noise_servo, startup, switches, sumbal, en_filter, headroom (11 corners) | | 0.4 or less | 1.9 |

The rest is the build (the gm/ID sweeps, the sequencer's synthesis and flow, every cell's layout and extraction, the macro and its views), the model and logic benches, the faults of signoff/halec.toml (260 s) and signoff/halec_core.toml (79 s), the DRC, LVS and extraction of 13 cells, and pytest (424 tests, 3.2 minutes). The same benches ran about twice as long a run as in the run of commit 7d5765c (closed_loop 9.1 to 9.6 against 4.4 to 4.7 minutes on unchanged decks), which we put down to up to eight runs sharing the machine here.

## Open items

signoff/pending lists what is open: the DC servo's power-down current (a row of signoff/halec_servo.toml, missed), the summing-node balance at the crossing X4 (no operating point, outside CI), the servo as a part not yet built into the macro, and the second gain range, not built. Every row of the specification and every own row of the amplifier is met at every corner. What the benches do not yet show:

- The DC servo is a first cut beside the core, on the schematic at tt (see DC servo above). Its layout, its place in the macro, its control's netlist through the flow, and its rows on the extraction are not built. At slow and fast its slow transfer switch leaves up to 66 mV of standing output, and its analog part draws microamperes in power-down.
- The servo's control in this tree walks the coarse code one step every 64 ticks after ready when the offset has moved while powered down (2 to 4 s for 300 mV in the ecg_servo record). A control that searches again at such a wake-up instead, before ready, and never steps the code after ready, was written and passes its own bench (164 checks) and the model's tests, but the record checker does not yet judge that behaviour, so it is not in this tree.
- The whole-macro benches join the blocks' own extractions. The wiring between the blocks is simulated only by `make wiring` (doc/wiring.md), which was last run on commit 945657e, before the vcm_in follower and the pins on the track grid.
- Both noise rows are estimates from .noise with the switches static, because ngspice has no periodic noise analysis.
- The headroom row reads operating points by instance path. When signoff simulates a block from its extraction it writes those paths in the deck in a form that ngspice does not find (xstage1.xmtail1_msky130_fd_pr__pfet_01v8 for xstage1.xmtail1.msky130_fd_pr__pfet_01v8; a trial run at tt stopped on "no such device or model name"), so the row runs in signoff/halec_blocks.toml on the schematic, at tt, slow, fast and the eight skewed corners. The same deck run outside signoff with every block's extraction in place of the schematics gave 50.78 mV at sf, 1.62 V, 85 C, passives low as its least (R27).
- In doc/crossings.md the summing-node balance bench finds no operating point at X4 (ss, 1.62 V, -40 C, passives low) since the vcm_in follower was added, with gmin at 1e-16; the row is judged at 85 C in CI, where it converges at every corner. This entry stays in the table as a miss.
- The model reads 0.34 to 0.62 % above the transistors, and carries no chopper spikes, ripple or output swing limit (it clips at the supply).
- The macro has no Liberty view, so the integration top treats it as an untimed black box, and `make integration` is not run in CI. The LEF's antenna areas count the transistors on each pin's own net, so the gates behind the en filter's resistor are left out. The top's grid lands 76 via4 cuts on the macro's supply pins inside its outline, and none elsewhere in it.
- The removal check from en to the sequencer's clears is waived in flow/halec_seq.sdc, for the reason written there (en is synchronised, and every register but the synchroniser's first stage takes its own reset value at the edge that coincides with en's rise).

# DC servo control

halec_servo_ctl (rtl/halec_servo_ctl.sv) drives the two parts of the DC servo that takes the electrode's half-cell offset out of the signal path: a coarse capacitor DAC on the summing nodes, set by a signed code of CODE_MAX units a side, and a fine switched-capacitor integrator that covers at least one coarse unit either way. The coarse code is held through power-down, so that every wake-up after the first starts from the offset it found before and is as defined as a wake-up without the servo. The block is not yet placed in the macro or the OpenROAD flow.

## Normal operation

Once an acquisition has ended, the fine integrator is stepped one tick in every STEP_DIVIDE ticks of clk_ref (int_step, 1024 Hz with the default of 32, above the EMG band). The high-pass corner is k x 1024 Hz / (2 pi) for an integrator that moves by k of the output error at each step, so k must be at most 3.07e-3 for the corner of 0.5 Hz. The coarse code does not move as long as the window comparator stays quiet. When fine_high (or fine_low) is found asserted while ready is high, the code moves by one unit toward that side and int_centre is raised for one tick, which puts the integrator back to the middle of its range. If the window comparator trips at one coarse unit from the middle, the sum of the two parts hardly changes at that step (the model's window lies 4 % beyond a unit, and the step moves the input-referred correction by 1.8 mV). At most one step is taken in every STEP_DIVIDE ticks, and the decision is taken half a period away from int_step.

At a wake-up whose held code passes its check, int_hold falls when rst_sum falls and the integrator carries on from the state it held. No search runs, the code is not touched, and ready rises at tick 15 as before.

## First wake-up after a supply ramp

The held code is stored as code + CODE_MAX in Gray code, beside a check copy that holds its complement. When rst_sum falls and the pair fails the check (the copy is not the complement, or the code lies beyond CODE_MAX), a full acquisition runs:

1. A successive-approximation search on out_positive, one bit of the stored code every DECISION_TICKS ticks, from the top bit down. The output has DECISION_TICKS - 1 ticks to settle before each sample. int_centre is held high, so the integrator waits in the middle of its range.
2. The fast mode of the fine integrator for FAST_TICKS ticks (int_fast and int_step high). In its first half the window comparator may still move the code by a unit at a time, with the integrator re-centred. If the analog part halves its window thresholds while int_fast is high, as the model does, the search ends rounded to the nearest unit and the integrator near the middle of its range.
3. The check copy is written as the complement, which makes the held code valid.

With the defaults (CODE_MAX 8, so 5 stored bits, DECISION_TICKS 4, FAST_TICKS 24) the search takes 20 ticks and the fast mode 24, so with rst_sum falling at tick 4 the acquisition ends at tick 48 (1.46 ms after en), whatever the offset. ready still rises at tick 15, so the output of this wake-up alone is not settled at ready. acquiring is high for the whole acquisition and can be used to hold ready back at the macro level. The control reads rst_sum as an input, so a later release moves the acquisition with it.

During the acquisition the check copy is written equal to the code, which fails the check. An acquisition cut short by en therefore runs again at the next wake-up.

A power-up state can pass the check by chance: 17 of the 1024 combinations of the ten bits do, and all zeros or all ones never do. Such a code is taken as held, and normal operation walks it back one unit each time the fine integrator reaches its window, until the fine part covers the rest. In the bench a code 3 units high took 2 steps and 3.2 s. Only a power-on reset from the analog side would remove this case.

## Held state and en

The control's flip-flops take the rising edge of ~clk_ref & en, half a tick after the sequencer's, so they read rst_sum and ready settled. The held code and its check copy have no reset, and every other register is cleared by en low, as in the sequencer. A falling en can only lower this clock, so en cannot clock the held registers on its way down. The held registers load a new value only from states that en clears, so while en is low, and at the edge that a rising en can make, they load their own value. A pulse on en of any width therefore leaves the code as it was.

The one case left is en falling within a flip-flop's resolution time of the very edge that writes a step. A step changes one bit of the code and one bit of the copy (Gray code), so each settles to its old or new value: both old or both new is a valid code a unit apart, and a mixture fails the check and makes the next wake-up run a full acquisition.

The DAC code (code_sign and code) is decoded from the Gray register. A step changes one stored bit, but the decoded magnitude can change several bits, so the DAC should take the code on its own chopper phase.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | 32.768 kHz reference clock |
| en | in | macro enable, power-down when low |
| rst_sum, ready | in | from halec_seq; an acquisition starts when rst_sum falls, and coarse steps in normal operation wait for ready |
| out_positive | in | comparator, outp above outn |
| fine_high, fine_low | in | window comparator, fine integrator near the top or the bottom of its range |
| code_sign | out | coarse DAC sign, high for a negative code |
| code[MAG_WIDTH-1:0] | out | coarse DAC magnitude in units, 0 to CODE_MAX (MAG_WIDTH = 4 for 8 units) |
| acquiring | out | a full acquisition is running (first wake-up) |
| int_fast | out | fine integrator in its fast mode |
| int_hold | out | fine integrator holds its state; high while en is low and until rst_sum falls |
| int_step | out | fine integrator's clock enable, one tick in STEP_DIVIDE in normal operation, every tick in the fast mode |
| int_centre | out | fine integrator set to the middle of its range, during the search and for one tick at a coarse step |

Every output but the decoded code comes straight from a flip-flop and changes on the falling edge of clk_ref. The analog part should act on the rising edge.

| Parameter | Default | Meaning |
|---|---|---|
| CODE_MAX | 8 | coarse units a side |
| DECISION_TICKS | 4 | ticks for each bit of the search |
| FAST_TICKS | 24 | ticks of the fast mode |
| STEP_DIVIDE | 32 | ticks between int_step pulses in normal operation |

## Registers

| Register | Bits | Reset |
|---|---|---|
| code_gray, code_check (held code and its complement) | 2 x 5 | none, held through power-down |
| positive_q, high_q, low_q (comparator samples) | 3 | none, read only after rst_sum has fallen |
| active, acquiring, fast, centre, step, count | 5 + 5 | cleared by en low |

All 23 flip-flops leak in power-down. By the ff, 100 C Liberty of sky130_fd_sc_hd they come to about 780 nW, but the sequencer's cells read far below their Liberty in the seq_cells bench, so the power-down row must be run again once the block is in the macro.

## Verification

benches/logic/halec_servo_ctl_tb.sv places the block with halec_seq around a behavioural model: an offset in mV, a coarse unit of 45 mV, a fine range of 1.3 units with a window at 1.04 units (0.5 in the fast mode), a fast-mode step of half the error, a normal corner of 0.5 Hz, an amplifier of gain 40 clipped at 0.9 V with a 25 us pole, and comparators with 1 mV of offset. A random power-up state comes from a seeded generator. `python3 benches/logic.py` runs it after the sequencer's benches and prints its figures. The figures below come from that run on commit db99656, RTL around the model.

| Case | Figure | Value |
|---|---|---|
| acquisition at +300 mV from a random state | code, output within 4 mV from tick, acquisition ends at tick | +7, 40, 48 |
| acquisition at -300 mV | as above | -7, 34, 48 |
| acquisition at 0 mV | as above | 0, 36, 48 |
| acquisition at +137 mV | as above | +3, 29, 48 |
| supply ramp in normal operation, then -212 mV | as above | -5, 34, 48 |
| later wake-ups with the held code, 2 and 40 ticks low | output settled from tick, coarse steps | 1, 0 |
| en pulses from 1 ns to 1 ms, 4 a decade, at spread phases | pulses, held code changed | 25, 0 |
| int_step in normal operation | ticks between pulses | 32 |
| drift of +1.5 units in 3 s | coarse steps, at ms, jump of the correction | 1, 2310, -1.82 mV |
| drift of -2 units in 3 s | coarse steps, at ms, jump of the correction | 1, 2695, +1.83 mV |
| power-up state passing the check, 3 units high | coarse steps, settled after | 2, 3223 ms |
| random power-up states drawn again because they passed the check | count | 0 |
| checks, failures | | 98, 0 |

The planted fault tests/faults/servo_hold_cleared.patch clears the held code with en, and the bench fails 58 checks on it (every later wake-up runs a full acquisition). tests/test_logic.py applies it to a copy, with four other faults of the control (steps the wrong way, int_step at half the rate, the search on an inverted comparator, a step without re-centring).

`make servo` synthesises the block alone to sky130_fd_sc_hd (synth/halec_servo_ctl.tcl), checks that clk_ref reaches one gate and that only the held registers and the comparator samples go without a reset, and gives 169 cells of 1500 um2, 23 of them flip-flops.

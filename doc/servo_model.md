# DC servo in the real-number model

The model carries the DC servo as model/halec_servo_model.sv, which halec_model places beside its loop. It holds the real control, rtl/halec_servo_ctl.sv, elaborated with CODE_MAX 31 and STEP_DIVIDE 64 so that it matches the analog part's 5-bit code and its update window of one clk_ref tick in 64. Around it are the coarse DAC, the fine integrator and the window comparators as equations, and the amplifier sees the electrode voltage less the servo's correction:

```
correction = coarse_share x vdd x code + fine_share x vfine            (code from -31 to +31, vfine about vref)
vout       = one pole toward gain x (vin + offset + noise - correction), saturated at +/-vdd
vfine     += g x vout + sqrt(2 k T g / Ch) x n                          (at each transfer, n a unit gaussian)
above      = vfine > window_high x vdd,   below = vfine < window_low x vdd
```

A transfer is taken at every falling clk_chop edge while upd is high, with g = acquisition_gain in the fast mode and transfer_gain otherwise. vfine is limited to +/-fine_reach x vdd, set to vref while fine_rst is high, and held while the control holds the integrator (power-down included). The coarse code is held by the control's own registers. They power up at 0, which the control's check refuses, so the first wake-up runs a full acquisition, and `+servo_held=N` loads a valid code N instead.

## Signals

The analog part's port names stand for the control's outputs as follows.

| Analog part | Control | Note |
|---|---|---|
| code0 to code4 | code[4:0] | |
| sign | ~code_sign | sign is high for a correction that cancels inp above inn, code_sign for a negative code |
| acq | int_fast | |
| upd | int_step | high in the fast mode as well, where the analog part clocks the slow capacitor too |
| fine_rst | int_centre | |
| (none) | int_hold | the model stops the transfers and holds vfine |
| above, below | fine_high, fine_low | low while the bias is off |
| (none) | out_positive | the model compares vout with 0 |

## Parameters

model/servo_params_tt.txt holds the figures at tt, with the bench or netlist of each in its header. Every name must be given once with one number, and an unknown name, a missing one or a value that is not a number stops the model. The file must also agree with the control's elaboration (2^coarse_bits - 1 = CODE_MAX, update_ticks = STEP_DIVIDE).

| Name | Value at tt | Meaning |
|---|---|---|
| coarse_share | 0.00625 | coarse unit over Cin, so one step is 11.25 mV at 1.8 V |
| coarse_bits | 5 | code magnitude bits (31 units, 349 mV) |
| fine_share | 0.025 | fine unit over Cin |
| transfer_gain | 3.471e-3 | vfine change over vout at one slow transfer |
| acquisition_gain | 0.40448 | the same in the fast mode |
| update_ticks | 64 | clk_ref ticks between update windows |
| window_high, window_low | 0.16267, -0.16656 | window edges about vref, over vdd (+292.8 and -299.8 mV at 1.8 V) |
| fine_reach | 0.5 | vfine's range about vref, over vdd (the supply, since the integrator's reach is not yet measured) |
| hold_capacitance | 3.64e-12 F | Ch, for the kT/C charge of a transfer |
| temperature | 27 C | |
| seed | 7 | seed of the transfer noise |

Only tt exists, so the model bench uses this file at every corner. Because the step and the window are shares of vdd, they follow the corner's supply.

## Figures

`python3 benches/model.py --alone model/params_tt.txt build/model` (model, tt) prints, besides the model's own figures (gain 40.05270 V/V, bandwidth 6910.3 Hz, wake-up 302.05 us, final output 400.46 mV, all as without the servo; the wake-up follows rst_sum's release at tick 6):

| Figure | Value | Case |
|---|---|---|
| servo_acquisition_tick | 54 | first wake-up into 137 mV, clk_ref tick on which acquiring falls |
| servo_code | +12 | coarse code after it |
| servo_residue_uv | 0.574 | electrode voltage less the correction, mean over 0.3 to 4.3 s |
| servo_transfers_per_s | 780.3 | slow transfers in steady state |
| servo_corner_hz | 0.4310 | transfer_gain x the transfer rate / (2 pi) |
| servo_inband_uvrms | 0.513 | the correction's RMS from 0.5 to 150 Hz over 0.3 to 4.3 s (limit 1) |
| servo_bw_hz | 6645.3 | the tone case with the transfers running |

The in-band figure is the correction itself, sampled every millisecond for 4 s with the offset constant. Its straight-line trend is removed and its Hann-windowed periodogram is summed over the band. Each transfer steps vfine by g x vout, where vout carries the model's white input noise over its bandwidth, plus the kT/C charge of the sampling capacitor, sqrt(2 k T g / Ch) = 2.8 uV on vfine or 70 nV at the input. The kT/C term dominates, and the figure lies near the 0.6 uVrms of a hand estimate of the random walk.

The acquisition ends on tick 54, 48 ticks after rst_sum falls at tick 6, because 31 units a side take a stored code of 6 bits and so a search of 24 ticks.

## Differences between the control and the analog part

- The analog part's window lies at 2/3 of a coarse step (vdd/6 against a step of vdd/4 on vfine), and the control re-centres the integrator at every step, so a coarse step in normal operation moves the correction by the remaining third of a unit, about 3.75 mV at the input (150 mV at the output). Without re-centring the integrator would have to slew vdd/4 at the 0.43 Hz corner.
- The analog part resets the integrator and acquires for 8 ticks at every wake-up, while the control holds the integrator and acquires only when the held code fails its check. The model follows the control and holds vfine without droop, so the leakage on the integrator's virtual ground is not modelled.
- The control's search needs a comparator on the outputs (out_positive), which the analog part lacks. The analog part's plan is a search on the window flags and a cal input from the microcontroller.
- The analog part keeps the code fixed after ready and reports a window flag, while the control walks the code in normal operation. A later wake-up whose offset moved by 300 mV takes 2 to 4 s to walk back (doc/ecg_records.md).

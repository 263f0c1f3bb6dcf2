#!/usr/bin/env python3
"""Figures of the DC servo benches, taken from the waveforms that each deck writes with wrdata."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (CHOP_PERIOD, MACRO_LOGIC, POWERDOWN_WINDOW, MeasureError, chopping, edge_time, run,  # noqa: E402
                     mean_over, read_wrdata, ready_tick, settling_time, supply, trailing_mean)

STEP_V = 1e-3
SETTLED = (400e-6, 480e-6)
BEFORE_STEP = (480e-6, 560e-6)
AFTER_STEP = (680e-6, 760e-6)
STATIC_COLUMNS = ["vid", "vod", "phi1", "vfine", "above", "below"]


def static_run(path):
    """Settled differential output (V) and the gain of the 1 mV step of one offset's run."""
    wave = read_wrdata(path, STATIC_COLUMNS)
    time = wave["time"]
    chopping(time, wave["phi1"], SETTLED[0], AFTER_STEP[1])
    settled = mean_over(time, wave["vod"], *SETTLED)
    step_in = mean_over(time, wave["vid"], *AFTER_STEP) - mean_over(time, wave["vid"], *BEFORE_STEP)
    if abs(step_in - STEP_V) > 0.05 * STEP_V:
        raise MeasureError(f"{path.name}: the input stepped by {step_in * 1e3:.4g} mV, not 1 mV")
    step_out = mean_over(time, wave["vod"], *AFTER_STEP) - mean_over(time, wave["vod"], *BEFORE_STEP)
    return settled, step_out / step_in


def servo_static(folder):
    plus, gain_plus = static_run(folder / "servo_plus.txt")
    minus, gain_minus = static_run(folder / "servo_minus.txt")
    return {"vod_plus_mv": plus * 1e3, "vod_minus_mv": minus * 1e3,
            "vod_worst_mv": max(abs(plus), abs(minus)) * 1e3,
            "gain_plus_vv": gain_plus, "gain_minus_vv": gain_minus,
            "gain_error_pct": max(abs(gain_plus - 40.0), abs(gain_minus - 40.0)) / 40.0 * 100.0}


FINE_SHARE = 1.0 / 40.0
# One update window of one clk_ref tick every 64 ticks holds 1.53 chopper periods on average,
# so it makes one slow transfer every 64 chopper periods.
UPDATE_TICKS = 64
CORNER_COLUMNS = ["vod", "vfd", "upd", "acq", "phi1"]


def pulses(time, level):
    """(rise, fall) times of each high pulse of a logic waveform."""
    half = 0.5 * float(np.max(level))
    if half <= 0:
        raise MeasureError("the logic waveform never rises")
    high = level > half
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    if len(rises) != len(falls) or np.any(falls <= rises):
        raise MeasureError("a logic pulse is cut off by the record")
    return list(zip(rises, falls))


def held_step(time, value, rise, fall, settle=10e-6, periods=2):
    """Change of a held value across a pulse, each side a mean over whole chopper periods.

    The chopped mirror of the integrator's OTA leaves a square wave of about a millivolt
    on vfine at the chopper rate, ten times a slow transfer's step, so a single sample
    would read the phase and not the step."""
    before = mean_over(time, value, rise - 1e-6 - periods * CHOP_PERIOD, rise - 1e-6)
    after = mean_over(time, value, fall + settle, fall + settle + periods * CHOP_PERIOD)
    return after - before


def phase_edges(time, phase, rising):
    half = 0.5 * float(np.max(phase))
    high = phase > half
    edge = (high[1:] & ~high[:-1]) if rising else (~high[1:] & high[:-1])
    return time[1:][edge]


def servo_corner(folder):
    """Gain of one slow transfer, the corner at one window every UPDATE_TICKS, and the acquisition gain a period."""
    wave = read_wrdata(folder / "servo_corner.txt", CORNER_COLUMNS)
    time, vfd, vod = wave["time"], wave["vfd"], wave["vod"]
    falls = phase_edges(time, wave["phi1"], rising=False)
    drives, steps = [], []
    for rise, fall in pulses(time, wave["upd"]):
        transfers = int(np.count_nonzero((falls >= rise) & (falls <= fall - 1e-6)))
        if transfers == 0:
            raise MeasureError(f"no transfer in the update window at {rise * 1e6:.1f} us")
        drives.append(float(np.mean(vod[(time >= rise) & (time <= fall)])))
        steps.append(held_step(time, vfd, rise, fall) / transfers)
    drives, steps = np.array(drives), np.array(steps)
    if np.count_nonzero(drives > 1e-3) < 2 or np.count_nonzero(drives < -1e-3) < 2:
        raise MeasureError("the update windows need at least two with each sign of the output difference")
    gain, intercept = np.polyfit(drives, steps, 1)
    if gain <= 0:
        raise MeasureError("the update windows move vfine against the output")
    (acq_rise, acq_fall), = pulses(time, wave["acq"])
    starts = phase_edges(time, wave["phi1"], rising=True)
    starts = starts[(starts > acq_rise + CHOP_PERIOD) & (starts < acq_fall)]
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} whole chopper periods in the acquisition window")
    held = np.interp(starts, time, vfd)
    drive = float(np.mean(np.interp(starts, time, vod)))
    fast = float(np.median(np.diff(held))) / drive
    if not 0 < fast < 1:
        raise MeasureError(f"acquisition moves vfine by {fast:.3g} of the output a period")
    per_second = gain / (UPDATE_TICKS * CHOP_PERIOD)
    return {"transfer_gain": gain, "null_offset_mv": -intercept / gain * 1e3,
            "corner_hz": per_second * 40.0 * FINE_SHARE / (2 * math.pi),
            "acq_gain": fast, "acq_tau_us": -CHOP_PERIOD / math.log(1 - fast) * 1e6}


WINDOW_COLUMNS = ["vfine", "vref", "above", "below"]
WINDOW_SHARE = 1.0 / 6.0
# one coarse unit of 50 fF swinging vdd against the fine unit of 200 fF
STEP_SHARE = 1.0 / 4.0
# The comparators may toggle while the bias and the ladder start, before the integrator's reset ends.
WINDOW_START = 100e-6


def first_rise(time, level, vdd):
    high = level > vdd / 2
    rising = np.nonzero(high[1:] & ~high[:-1] & (time[1:] > WINDOW_START))[0]
    if high[np.searchsorted(time, WINDOW_START)]:
        raise MeasureError("a comparator output is high when the integrator's reset ends")
    if len(rising) == 0:
        raise MeasureError("a comparator output never rises")
    return int(rising[0]) + 1


def servo_window(folder):
    vdd = supply()
    wave = read_wrdata(folder / "servo_window.txt", WINDOW_COLUMNS)
    offset = wave["vfine"] - wave["vref"]
    high = offset[first_rise(wave["time"], wave["above"], vdd)]
    low = offset[first_rise(wave["time"], wave["below"], vdd)]
    if not low < 0 < high:
        raise MeasureError(f"the window runs from {low * 1e3:.4g} to {high * 1e3:.4g} mV about vref")
    edge = WINDOW_SHARE * vdd
    late = wave["time"] > WINDOW_START
    reach = min(float(np.max(offset[late])), -float(np.min(offset[late])))
    return {"window_high_mv": high * 1e3, "window_low_mv": low * 1e3,
            "window_error_pct": max(abs(high - edge), abs(low + edge)) / edge * 100.0,
            "fine_reach_mv": reach * 1e3, "fine_reach_steps": reach / (STEP_SHARE * vdd)}


WAKEUP_COLUMNS = ["en", "clk_ref", "ready", "vod", "vfine"]
WAKEUP_TOLERANCE = 4e-3


def servo_wakeup(folder):
    """Enable edge to the chopper-period mean of the output within 4 mV of its final level, as the wakeup row."""
    vdd = supply()
    wave = read_wrdata(folder / "servo_wakeup.txt", WAKEUP_COLUMNS)
    time = wave["time"]
    enable = edge_time(time, wave["en"], 0.5 * vdd)
    grid, vod = trailing_mean(time, wave["vod"])
    final = mean_over(time, wave["vod"], time[-1] - 5 * CHOP_PERIOD, time[-1])
    return {"t_wake_us": settling_time(grid, vod, final, WAKEUP_TOLERANCE, enable) * 1e6,
            "vout_final_mv": final * 1e3,
            "ready_tick": ready_tick(time, wave["en"], wave["clk_ref"], wave["ready"], vdd)}


def servo_powerdown(folder):
    """Supply currents of the servo and of the macro, averaged over the record's last 100 us in power-down."""
    wave = read_wrdata(folder / "servo_powerdown.txt", MACRO_LOGIC + ["imacro", "iservo"])
    time, half = wave["time"], 0.5 * supply()
    enable = edge_time(time, wave["en"], half)
    disable = edge_time(time, wave["en"], half, rising=False, start=enable)
    if time[-1] - disable < 2 * POWERDOWN_WINDOW:
        raise MeasureError("the record ends too soon after en fell")
    if np.any(wave["ready"][time > time[-1] - POWERDOWN_WINDOW] > half):
        raise MeasureError("ready is still high in power-down")
    servo = abs(mean_over(time, wave["iservo"], time[-1] - POWERDOWN_WINDOW, time[-1]))
    macro = abs(mean_over(time, wave["imacro"], time[-1] - POWERDOWN_WINDOW, time[-1]))
    return {"i_servo_na": servo * 1e9, "i_macro_na": macro * 1e9, "i_total_na": (servo + macro) * 1e9}


BENCHES = {"servo_static": servo_static, "servo_corner": servo_corner, "servo_window": servo_window,
           "servo_wakeup": servo_wakeup, "servo_powerdown": servo_powerdown}


def main(argv):
    return run(argv, BENCHES, "servo.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))

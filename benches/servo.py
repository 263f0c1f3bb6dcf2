#!/usr/bin/env python3
"""Figures of the DC servo benches, taken from the waveforms that each deck writes with wrdata."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import CHOP_PERIOD, MeasureError, chopping, mean_over, read_wrdata  # noqa: E402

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


def held_step(time, value, rise, fall, settle=10e-6):
    """Change of a held value across a pulse: the value settle after the fall less the value just before the rise."""
    before = float(np.interp(rise - 1e-6, time, value))
    after = float(np.interp(fall + settle, time, value))
    return after - before


def servo_corner(folder):
    wave = read_wrdata(folder / "servo_corner.txt", CORNER_COLUMNS)
    time, vfd = wave["time"], wave["vfd"]
    windows = pulses(time, wave["upd"])
    if len(windows) < 3:
        raise MeasureError(f"{len(windows)} update windows, at least 3 are needed")
    vod = float(np.mean(wave["vod"]))
    if abs(vod) < 1e-3:
        raise MeasureError(f"the output difference is {vod * 1e3:.3g} mV, too small to integrate")
    spacing = float(np.mean(np.diff([rise for rise, _ in windows])))
    gains = [held_step(time, vfd, rise, fall) / vod for rise, fall in windows]
    if min(gains) <= 0:
        raise MeasureError("an update window moved vfine against the output")
    rate = float(np.mean(gains)) / spacing
    (acq_rise, acq_fall), = pulses(time, wave["acq"])
    half = 0.5 * float(np.max(wave["phi1"]))
    phase = wave["phi1"] > half
    starts = time[1:][phase[1:] & ~phase[:-1]]
    transfers = int(np.count_nonzero((starts >= acq_rise) & (starts < acq_fall - 0.5 * CHOP_PERIOD)))
    if transfers < 2:
        raise MeasureError(f"{transfers} chopper periods in the acquisition window")
    fast = held_step(time, vfd, acq_rise, acq_fall) / vod / transfers
    if not 0 < fast < 1:
        raise MeasureError(f"acquisition moves vfine by {fast:.3g} of the output a period")
    return {"update_gain": float(np.mean(gains)), "update_spread": max(gains) / min(gains),
            "corner_hz": rate * 40.0 * FINE_SHARE / (2 * math.pi),
            "acq_gain": fast, "acq_tau_us": -CHOP_PERIOD / math.log(1 - fast) * 1e6}


BENCHES = {"servo_static": servo_static, "servo_corner": servo_corner}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: servo.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"servo.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

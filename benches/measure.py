#!/usr/bin/env python3
"""Figures of the HALEC transient benches, taken from the waveforms that each deck writes with wrdata."""
import math
import os
import sys
from pathlib import Path

import numpy as np

CHOP_PERIOD = 20e-6
NOMINAL_GAIN = 40.0


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


# waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' from its first column."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path} has rows of {sorted(widths)} columns, expected {2 * len(names)} for {names}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    # ngspice can write two rows at one time where it takes femtosecond steps at an edge
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes back")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")
    return {"time": time, **{name: data[:, 2 * k + 1] for k, name in enumerate(names)}}


# averages

def window_means(time, value, start, stop, period=CHOP_PERIOD):
    """Mean of value over each whole period between start and stop: (window centres, means)."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    if start < time[0] - 1e-15 or start + count * period > time[-1] + 1e-15:
        raise MeasureError(f"the waveform ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    edges = start + period * np.arange(count + 1)
    grid = np.union1d(time, edges)
    samples = np.interp(grid, time, value)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)])
    at_edges = np.interp(edges, grid, integral)
    return (edges[:-1] + edges[1:]) / 2, np.diff(at_edges) / period


def trailing_mean(time, value, period=CHOP_PERIOD, step=0.5e-6):
    """Mean of value over the period that ends at each point of a uniform grid: (grid, means)."""
    if time[-1] - time[0] < period + step:
        raise MeasureError("the record is shorter than one period")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    grid = np.arange(time[0] + period, time[-1] + step / 2, step)
    return grid, (np.interp(grid, time, integral) - np.interp(grid - period, time, integral)) / period


def mean_over(time, value, start, stop, period=CHOP_PERIOD):
    """Mean over the whole periods between start and stop."""
    return float(np.mean(window_means(time, value, start, stop, period)[1]))


# tones

def tone_amplitudes(time, value, frequencies):
    """Least-squares amplitudes and phases (rad) of known tones, fitted with an offset and a slope."""
    if len(time) < 2 * len(frequencies) + 3:
        raise MeasureError("too few points for the fit")
    columns = [np.ones_like(time), time - time.mean()]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the tones cannot be told apart over this record")
    out = []
    for k in range(len(frequencies)):
        sine, cosine = solution[2 + 2 * k], solution[3 + 2 * k]
        out.append((math.hypot(sine, cosine), math.atan2(cosine, sine)))
    return out


def bandwidth_from_tones(gain_low, frequency_low, gain_high, frequency_high):
    """-3 dB frequency of the one-pole response that passes through both measured gains."""
    if not 0 < gain_high < gain_low:
        raise MeasureError(f"gain {gain_high:g} at {frequency_high:g} Hz is not below {gain_low:g}")
    ratio = (gain_low / gain_high) ** 2
    square = (frequency_high ** 2 - ratio * frequency_low ** 2) / (ratio - 1)
    if square <= 0:
        raise MeasureError("the two gains fit no one-pole response")
    return math.sqrt(square)


# settling

def settling_time(time, value, final, tolerance, start=0.0):
    """Time from start after which value stays within tolerance of final; fails if it never gets there."""
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"not within {tolerance:g} of {final:g} by the end of the record")
    return float(time[last + 1] - start)


def settled_level(time, value, start, stop, period=CHOP_PERIOD):
    """Level that a one-pole settling tends to: fitted to the period means between start and stop.

    Returns (level, time constant in s). A flat record gives its mean and a time constant of zero.
    """
    centres, means = window_means(time, value, start, stop, period)
    if len(means) < 5:
        raise MeasureError(f"{len(means)} periods are too few to fit a settling")
    spread = np.ptp(means)
    if spread <= 1e-6 * max(np.max(np.abs(means)), 1e-3):
        return float(np.mean(means)), 0.0
    elapsed = centres - centres[0]
    taus = np.geomspace(period / 10, 10 * (centres[-1] - centres[0]), 600)

    def fit(tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        solution, residual, _, _ = np.linalg.lstsq(basis, means, rcond=None)
        return solution[0], float(residual[0]) if len(residual) else 0.0

    residuals = [fit(tau)[1] for tau in taus]
    best = int(np.argmin(residuals))
    if best in (0, len(taus) - 1):
        raise MeasureError(f"no settling fits the window (best time constant {taus[best]:g} s at the end of the search)")

    # golden-section refinement between the neighbours of the best grid point
    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(math.exp(left))[1] < fit(math.exp(right))[1]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    level, residual = fit(tau)
    if math.sqrt(residual / len(means)) > 1e-3 * spread + 1e-9:
        raise MeasureError(f"the period means depart from one settling by {math.sqrt(residual / len(means)):g} V rms")
    return float(level), tau


def edge_time(time, value, level, rising=True, start=0.0):
    """First crossing of level in the given sense after start, linearly interpolated."""
    mask = time >= start
    t, v = time[mask], value[mask]
    above = v > level
    hits = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def ready_tick(time, enable, clock, ready, vdd):
    """The clk_ref rising edge, counted from the enable edge, on which ready rose."""
    half = 0.5 * vdd
    start = edge_time(time, enable, half)
    raised = edge_time(time, ready, half, start=start)
    rises = crossings(time, clock, half, rising=True)
    return int(np.count_nonzero((rises > start) & (rises <= raised)))


# loop gain

MONOTONIC_BAND = 3.0


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T = A beta.

    |T| must fall through unity once, and fall at every point from where it was
    last above 3 to where it is first below 1/3; anything else is numerical noise
    or a second crossover, and no margin is read from it. The phase is taken in
    (-360, 0] degrees, so a loop whose feedback has the wrong sign (T near 180
    degrees at low frequency) shows a negative margin rather than a good one.
    """
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    if len(falls) > 1:
        crossings = ", ".join(f"{frequency[k]:.3g}" for k in falls)
        raise MeasureError(f"the loop gain falls through unity {len(falls)} times (near {crossings} Hz)")
    k = falls[0]
    above = np.nonzero(magnitude[:k + 1] >= MONOTONIC_BAND)[0]
    below = np.nonzero(magnitude[k + 1:] <= 1 / MONOTONIC_BAND)[0]
    first = above[-1] if len(above) else 0
    last = k + 1 + below[0] if len(below) else len(magnitude) - 1
    if np.any(np.diff(magnitude[first:last + 1]) >= 0):
        raise MeasureError(f"the loop gain does not fall monotonically through unity near {frequency[k]:.3g} Hz")
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    step = math.degrees(np.angle(loop_gain[k + 1] / loop_gain[k]))
    phase = (math.degrees(np.angle(loop_gain[k])) + fraction * step) % 360.0
    phase = phase - 360.0 if phase > 0 else phase
    return 180.0 + phase, float(frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction)


def read_complex(path):
    """Frequency and a complex quantity from a wrdata file of its real and imaginary parts."""
    wave = read_wrdata(path, ["real", "imag"])
    return wave["time"], wave["real"] + 1j * wave["imag"]


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios at one break point."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(stem):
    """Frequency and loop gain from the voltage-run (STEM_v.txt) and current-run (STEM_i.txt) files."""
    frequency, voltage_ratio = read_complex(f"{stem}_v.txt")
    frequency_i, current_ratio = read_complex(f"{stem}_i.txt")
    if len(frequency) != len(frequency_i) or np.any(frequency != frequency_i):
        raise MeasureError(f"{stem}: the voltage and current runs have different frequencies")
    return frequency, middlebrook(voltage_ratio, current_ratio)


def worst(values, sense):
    """The smallest of values for sense 'min', the largest for 'max'."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    return min(values) if sense == "min" else max(values)


# bench figures

def supply():
    """The corner's supply voltage, which signoff sets for each run."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def chopping(time, phase, start, stop):
    """Fails unless phase 1 rose once in every chopper period between start and stop."""
    half = 0.5 * float(np.max(phase))
    rises = crossings(time, phase, half, rising=True)
    rises = rises[(rises >= start) & (rises < stop)]
    expected = (stop - start) / CHOP_PERIOD
    gaps = np.diff(rises)
    if abs(len(rises) - expected) > 1 or (len(gaps) and np.max(gaps) > 1.5 * CHOP_PERIOD):
        raise MeasureError(f"phase 1 rose {len(rises)} times between {start * 1e3:g} and {stop * 1e3:g} ms, "
                           f"not once a chopper period ({expected:.0f})")


def closed_loop(folder):
    wave = read_wrdata(folder / "closed_loop.txt", ["vid", "vod", "phi1"])
    start, stop = 0.35e-3, 2.85e-3
    chopping(wave["time"], wave["phi1"], start, stop)
    centres, vid = window_means(wave["time"], wave["vid"], start, stop)
    _, vod = window_means(wave["time"], wave["vod"], start, stop)
    (in_low, phase_in_low), (in_high, phase_in_high) = tone_amplitudes(centres, vid, [100.0, 2000.0])
    (out_low, phase_out_low), (out_high, _) = tone_amplitudes(centres, vod, [100.0, 2000.0])
    if abs(math.remainder(phase_out_low - phase_in_low, 2 * math.pi)) > math.pi / 2:
        raise MeasureError("the 100 Hz output is inverted against the input")
    gain_low, gain_high = out_low / in_low, out_high / in_high
    return {"gain_100hz": gain_low, "gain_2khz": gain_high,
            "bw_hz": bandwidth_from_tones(gain_low, 100.0, gain_high, 2000.0)}


def mismatch(folder):
    wave = read_wrdata(folder / "mismatch.txt", ["vod", "vic", "phi1"])
    chopping(wave["time"], wave["phi1"], 0.36e-3, 0.76e-3)
    offset = mean_over(wave["time"], wave["vod"], 0.36e-3, 0.46e-3)
    before = mean_over(wave["time"], wave["vod"], 0.38e-3, 0.46e-3)
    after = mean_over(wave["time"], wave["vod"], 0.66e-3, 0.76e-3)
    step = mean_over(wave["time"], wave["vic"], 0.66e-3, 0.76e-3) - mean_over(wave["time"], wave["vic"], 0.38e-3, 0.46e-3)
    if abs(step) < 0.1:
        raise MeasureError(f"the common-mode step is {step:g} V, not 0.2 V")
    moved = max(abs(after - before), 1e-9)
    return {"vos_uv": abs(offset) / NOMINAL_GAIN * 1e6,
            "cmrr_50hz_db": 20 * math.log10(NOMINAL_GAIN * abs(step) / moved)}


MACRO_LOGIC = ["en", "clk_ref", "ready"]


def macro_tick(wave):
    return ready_tick(wave["time"], wave["en"], wave["clk_ref"], wave["ready"], supply())


def wakeup(folder):
    wave = read_wrdata(folder / "wakeup.txt", MACRO_LOGIC + ["vod"])
    time = wave["time"]
    enable = edge_time(time, wave["en"], 0.5 * supply())
    grid, vod = trailing_mean(time, wave["vod"])
    final = mean_over(time, wave["vod"], time[-1] - 5 * CHOP_PERIOD, time[-1])
    return {"t_wake_us": settling_time(grid, vod, final, 4e-3, enable) * 1e6, "vout_final_mv": final * 1e3,
            "ready_tick": macro_tick(wave)}


REVERSAL = 0.58e-3


def function(folder):
    wave = read_wrdata(folder / "function.txt", MACRO_LOGIC + ["vid", "vod"])
    time = wave["time"]
    ready = edge_time(time, wave["ready"], 0.5 * supply())
    if ready + 5 * CHOP_PERIOD > REVERSAL:
        raise MeasureError(f"ready rose at {ready * 1e6:.0f} us, too late to measure before the reversal")
    positive = [mean_over(time, wave[name], ready, ready + 5 * CHOP_PERIOD) for name in ("vod", "vid")]

    # The record ends about seven time constants after the reversal, so the negative
    # level is fitted rather than read from the last periods, which still lag it.
    negative_vod, tau = settled_level(time, wave["vod"], REVERSAL + 2 * CHOP_PERIOD, time[-1])
    negative_vid = mean_over(time, wave["vid"], REVERSAL + 2 * CHOP_PERIOD, time[-1])
    swing = positive[1] - negative_vid
    if abs(swing) < 1e-3:
        raise MeasureError("the electrode voltage was not reversed")
    return {"gain_vv": (positive[0] - negative_vod) / swing, "t_ready_us": ready * 1e6, "ready_tick": macro_tick(wave),
            "vout_pos_mv": positive[0] * 1e3, "vout_neg_mv": negative_vod * 1e3, "tau_reversal_us": tau * 1e6}


def stability(folder):
    figures = {}
    for loop in ("dm", "cm"):
        margins = [phase_margin(*read_loop(folder / f"stability_{loop}_{case}")) for case in (0, 1)]
        worst_margin, worst_unity = worst(margins, "min")
        figures[f"pm_{loop}_deg"] = worst_margin
        figures[f"ugf_{loop}_hz"] = worst_unity
    return figures


def power(folder):
    wave = read_wrdata(folder / "power.txt", MACRO_LOGIC + ["isupply"])
    vdd = supply()
    current = mean_over(wave["time"], wave["isupply"], wave["time"][-1] - 0.1e-3, wave["time"][-1])
    return {"p_active_uw": abs(current) * vdd * 1e6, "i_active_ua": abs(current) * 1e6, "ready_tick": macro_tick(wave)}


def mean_before_ready(time, enable, ready, value, vdd):
    """Mean of value over the chopper period that ends where ready rises after the enable edge."""
    half = 0.5 * vdd
    start = edge_time(time, enable, half)
    raised = edge_time(time, ready, half, start=start)
    if raised - CHOP_PERIOD < start:
        raise MeasureError(f"ready rose {(raised - start) * 1e6:.1f} us after en, within one chopper period")
    return mean_over(time, value, raised - CHOP_PERIOD, raised)


def wake_cm(folder):
    wave = read_wrdata(folder / "wake_cm.txt",
                       ["en", "ready_low", "ready_high", "sum_low", "sum_high", "vcm_low", "vcm_high"])
    vdd = supply()
    figures = {}
    for side in ("low", "high"):
        ready = wave[f"ready_{side}"]
        figures[f"sum_{side}_mv"] = mean_before_ready(wave["time"], wave["en"], ready, wave[f"sum_{side}"], vdd) * 1e3
        figures[f"vcm_in_{side}_v"] = mean_before_ready(wave["time"], wave["en"], ready, wave[f"vcm_{side}"], vdd)
    figures["sum_worst_mv"] = worst((abs(figures["sum_low_mv"]), abs(figures["sum_high_mv"])), "max")
    return figures


POWERDOWN_WINDOW = 100e-6


def powerdown(folder):
    wave = read_wrdata(folder / "powerdown.txt", MACRO_LOGIC + ["isupply"])
    time, half = wave["time"], 0.5 * supply()
    enable = edge_time(time, wave["en"], half)
    disable = edge_time(time, wave["en"], half, rising=False, start=enable)
    if time[-1] - disable < 2 * POWERDOWN_WINDOW:
        raise MeasureError("the record ends too soon after en fell")
    if np.any(wave["ready"][time > time[-1] - POWERDOWN_WINDOW] > half):
        raise MeasureError("ready is still high in power-down")
    current = mean_over(time, wave["isupply"], time[-1] - POWERDOWN_WINDOW, time[-1])
    return {"i_pd_na": abs(current) * 1e9, "t_awake_us": (disable - enable) * 1e6}


PULSE_WATCH = 2.5e-6


def crossings(time, value, level, rising):
    """Every crossing of level in the given sense, linearly interpolated."""
    above = value > level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def en_low_pulses(time, en, half):
    """Falling and rising edges of en, the falls only after en first rose; fails without two pulses."""
    falls = crossings(time, en, half, rising=False)
    rises = crossings(time, en, half, rising=True)
    if len(rises) == 0 or len(falls) < 2:
        raise MeasureError("en does not rise and then pulse low at least twice")
    return falls[falls > rises[0]], rises


def en_pulse(folder):
    """Pulses on en that clear some registers but not all.

    Before each en-low pulse the macro must be awake. Within PULSE_WATCH after
    its falling edge, or until the next pulse if that comes sooner, each of
    bias_en, chop_en, rst_sum, ready and the clock generator's run flag is marked
    cleared if it left its awake level at all.
    """
    names = ["en", "bias_en", "chop_en", "rst_sum", "ready", "run"]
    wave = read_wrdata(folder / "en_pulse.txt", names)
    time, half = wave["time"], 0.5 * supply()
    awake = {"bias_en": True, "chop_en": True, "rst_sum": False, "ready": True, "run": True}
    pulses, rises = en_low_pulses(time, wave["en"], half)
    partial, cleared, ignored = 0, [], []
    for number, fall in enumerate(pulses):
        later = rises[rises > fall]
        if len(later) == 0 or later[0] > fall + PULSE_WATCH:
            raise MeasureError(f"en stays low after {fall * 1e6:.3f} us")
        width = later[0] - fall
        before = np.nonzero(time < fall - 0.1e-6)[0][-1]
        end = min(fall + PULSE_WATCH, pulses[number + 1] if number + 1 < len(pulses) else np.inf)
        window = (time > fall) & (time < end)
        if time[-1] < end:
            raise MeasureError(f"the record ends within {PULSE_WATCH * 1e6:g} us of the pulse at {fall * 1e6:.3f} us")
        touched = 0
        for name, high in awake.items():
            if (wave[name][before] > half) != high:
                raise MeasureError(f"{name} is not at its awake level before the pulse at {fall * 1e6:.3f} us")
            values = wave[name][window]
            touched += bool(np.any(values < half) if high else np.any(values > half))
        if touched == len(awake):
            cleared.append(width)
        elif touched == 0:
            ignored.append(width)
        else:
            partial += 1
            print(f"partial clear: {touched} of {len(awake)} by {width * 1e9:.3g} ns at {fall * 1e6:.3f} us",
                  file=sys.stderr)
    if not cleared:
        raise MeasureError("no pulse cleared the macro, so the sweep does not reach a clearing width")
    figures = {"partial_clears": partial, "pulses": partial + len(cleared) + len(ignored),
               "narrowest_clear_ns": min(cleared) * 1e9}
    if ignored:
        figures["widest_ignored_ns"] = max(ignored) * 1e9
    return figures


FILTER_WATCH = 150e-9
SHORTEST_CLEAR = 2e-9


def en_filter(folder):
    """Pulses on en that give a runt on en_clean: neither none nor a full-swing pulse of SHORTEST_CLEAR or more."""
    wave = read_wrdata(folder / "en_filter.txt", ["en", "en_clean"])
    time, vdd = wave["time"], supply()
    pulses, rises = en_low_pulses(time, wave["en"], 0.5 * vdd)
    out_falls = crossings(time, wave["en_clean"], 0.5 * vdd, rising=False)
    out_rises = crossings(time, wave["en_clean"], 0.5 * vdd, rising=True)
    runts, outputs, ignored, passed = 0, [], [], []
    for fall in pulses:
        width = rises[rises > fall][0] - fall if np.any(rises > fall) else None
        if width is None or time[-1] < fall + width + FILTER_WATCH:
            raise MeasureError(f"the record ends within the pulse at {fall * 1e6:.3f} us")
        window = (time > fall) & (time < fall + width + FILTER_WATCH)
        low = float(np.min(wave["en_clean"][window]))
        if low > 0.9 * vdd:
            ignored.append(width)
            continue
        starts = out_falls[(out_falls > fall) & (out_falls < fall + width + FILTER_WATCH)]
        ends = out_rises[out_rises > fall]
        if low > 0.1 * vdd or len(starts) != 1 or len(ends) == 0 or ends[0] > fall + width + FILTER_WATCH:
            runts += 1
            continue
        output = ends[0] - starts[0]
        if output < SHORTEST_CLEAR:
            runts += 1
            continue
        outputs.append(output)
        passed.append(width)
    if not passed:
        raise MeasureError("no pulse passed the filter, so the sweep does not reach its threshold")
    figures = {"runts": runts, "shortest_output_ns": min(outputs) * 1e9, "narrowest_passed_ns": min(passed) * 1e9}
    if ignored:
        figures["widest_ignored_ns"] = max(ignored) * 1e9
    return figures


BENCHES = {"closed_loop": closed_loop, "mismatch": mismatch, "wakeup": wakeup, "function": function,
           "stability": stability, "power": power, "powerdown": powerdown, "en_pulse": en_pulse,
           "en_filter": en_filter, "wake_cm": wake_cm}


def run(argv, benches, program):
    """Measures the bench named by argv[1] in signoff's run folder and prints its figures; the exit status of a post."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except MeasureError as error:
        print(f"{program} {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run(argv, BENCHES, "measure.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))

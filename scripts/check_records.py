#!/usr/bin/env python3
"""Checks of an ECG-like record played through the real-number model: gain against 40, clipping, wake-up, DC servo."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ecg_records import RecordError, read_record  # noqa: E402

NOMINAL_GAIN = 40.0
USE_DELAY_S = 500e-6
READY_TICK = 15
CLK_REF_HZ = 32768.0
STEP_S = 10e-6
NOISE_SIGMAS = 6.0
EDGE_GUARD_S = 1e-6
# The first wake-up after the supply ramp acquires the servo's code until this clk_ref tick, and its rows are used
# from USE_TICK on.
ACQUISITION_TICK = 54
USE_TICK = 58
# a later wake-up whose held code no longer fits is used from its last coarse step plus USE_DELAY_S, and must leave
# at least this much of its burst to judge
JUDGED_MIN_S = 0.5


class CheckError(Exception):
    pass


@dataclass
class ModelFigures:
    gain: float
    bandwidth_hz: float
    swing_v: float
    offset_v: float
    noise_v_rthz: float
    ripple_v: float
    wake_error: float
    coarse_step_v: float
    window_v: float

    @property
    def tau_s(self):
        return 1.0 / (2 * math.pi * self.bandwidth_hz)


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != columns:
        raise CheckError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            if len(words) != len(columns):
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot read {line!r}") from None
    if not rows:
        raise CheckError(f"{path}: no rows")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: time goes back")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_output(prefix):
    """Rows and en/ready edges that model/records_tb.sv wrote; an x or z on en or ready fails the read."""
    samples = read_csv(f"{prefix}.samples.csv", ["time_s", "vin_diff_v", "vin_cm_v", "en", "ready", "vout_diff_v",
                                                 "vout_cm_v", "servo_v", "code"])
    events = read_csv(f"{prefix}.events.csv", ["time_s", "en", "ready", "acquiring"])
    return samples, events


def edges(events, signal, rising):
    level = events[signal]
    before = numpy.concatenate((level[:1], level[:-1]))
    return events["time_s"][(level == rising) & (before != rising)]


def ready_tick(en_rise_s, ready_rise_s):
    """clk_ref rising edge after the enable edge on which ready rose; the testbench's clk_ref rises at (2k+1)/2 periods."""
    half = 0.5 / CLK_REF_HZ
    first = math.floor((en_rise_s - half) / (2 * half)) + 1
    return round((ready_rise_s - half) / (2 * half)) - first + 1


def slope_bound(time, record):
    """Largest slope of the played record over the two sample intervals that hold each time."""
    rate = record["rate_hz"]
    slopes = numpy.abs(numpy.diff(record["vin_v"])) * rate
    index = numpy.clip((time * rate).astype(int), 0, len(slopes) - 1)
    return numpy.maximum(slopes[index], slopes[numpy.clip(index - 1, 0, len(slopes) - 1)])


def error_bound(time, vin, record, model, since_use_s):
    """Allowed |vout - 40 vin| at each row, vin being the amplified input (the electrode less the servo's correction).

    The terms are the gain's distance from 40, the lag of a first-order loop of the model's bandwidth behind
    a ramp (plus the testbench's 10 us update step), the model's offset, six sigma of its band-limited noise,
    its ripple at the sampling instant, and what is left of the wake-up error, decaying with the loop's time
    constant from the first used row.
    """
    noise = model.noise_v_rthz * math.sqrt(math.pi / 2 * model.bandwidth_hz)
    return (abs(model.gain - NOMINAL_GAIN) * numpy.abs(vin)
            + NOMINAL_GAIN * slope_bound(time, record) * (model.tau_s + STEP_S)
            + NOMINAL_GAIN * (abs(model.offset_v) + NOISE_SIGMAS * noise)
            + model.ripple_v
            + model.wake_error * NOMINAL_GAIN * numpy.abs(vin) * numpy.exp(-numpy.clip(since_use_s, 0.0, None) / model.tau_s))


def tick_of(en_rise_s, event_s):
    """clk_ref tick after the enable edge on whose falling edge an event of the servo's control lies."""
    half = 0.5 / CLK_REF_HZ
    first = math.floor((en_rise_s - half) / (2 * half)) + 1
    return math.floor((event_s - half) / (2 * half)) - first + 1


def walk(time, code, start, fall, offset_v, model):
    """Coarse steps of one burst from start (after any acquisition): their count, the time of the last one, and a
    problem if they go both ways, jump or move away from the burst's electrode offset."""
    inside = (time > start) & (time < fall)
    steps = numpy.nonzero(numpy.diff(code[inside]))[0]
    if not len(steps):
        return 0, None, None
    moves = numpy.diff(code[inside])[steps]
    start = code[inside][0]
    wanted = numpy.sign(offset_v - start * model.coarse_step_v)
    problem = None
    if numpy.any(numpy.abs(moves) != 1):
        problem = f"the coarse code jumps by {numpy.abs(moves).max():.0f} units in one row"
    elif not (numpy.all(moves == wanted)):
        problem = (f"the coarse code moves {'both ways' if len(set(moves)) > 1 else 'away from the offset'} "
                   f"from {start:+.0f}")
    return len(steps), float(time[inside][steps[-1] + 1]), problem


def check(record, samples, events, model):
    """Figures of every burst and the verdict of the record."""
    problems = []
    bursts = record["bursts"]
    if events["en"][0] != 0.0 or events["ready"][0] != 0.0 or events["acquiring"][0] != 0.0:
        raise CheckError("en, ready or acquiring not low after the clear at the start")
    en_rises, en_falls = edges(events, "en", 1.0), edges(events, "en", 0.0)
    ready_rises = edges(events, "ready", 1.0)
    acquisition_rises, acquisition_falls = edges(events, "acquiring", 1.0), edges(events, "acquiring", 0.0)
    if len(en_rises) != len(bursts):
        raise CheckError(f"{len(en_rises)} en bursts in the output against {len(bursts)} in the record")
    for (start, stop, _), rise, fall in zip(bursts, en_rises, en_falls):
        if abs(rise - start) > 1e-8 or abs(fall - stop) > 1e-8:
            raise CheckError(f"en burst {rise:.6f} to {fall:.6f} s against {start:.6f} to {stop:.6f} s in the record")
    duration = (len(record["vin_v"]) - 1) / record["rate_hz"]
    if samples["time_s"][-1] < duration - 2e-3:
        raise CheckError(f"output ends at {samples['time_s'][-1]:.3f} s, record at {duration:.3f} s")

    time, vin, vout = samples["time_s"], samples["vin_diff_v"], samples["vout_diff_v"]
    amplified = vin - samples["servo_v"]
    clipped = numpy.abs(vout) >= model.swing_v
    results = []
    for index, (rise, fall) in enumerate(zip(en_rises, en_falls)):
        ready = ready_rises[(ready_rises > rise) & (ready_rises < fall)]
        offset_v = bursts[index][2] * 1e-3
        burst = {"burst": index + 1, "offset_mv": bursts[index][2], "seconds": fall - rise, "acquisition_tick": None,
                 "steps": 0, "walk_s": math.nan, "judged_s": 0.0, "residue_mv": math.nan}
        if not len(ready):
            problems.append(f"burst {index + 1}: ready never rose")
            burst.update(wake_us=math.nan, tick=None, rows=0, worst_error_mv=math.nan, bound_mv=math.nan,
                         ratio=math.inf, gain=math.nan, peak_mv=math.nan, clipped=0)
            results.append(burst)
            continue
        burst["wake_us"] = (ready[0] - rise) * 1e6
        burst["tick"] = ready_tick(rise, ready[0])
        if burst["tick"] != READY_TICK:
            problems.append(f"burst {index + 1}: ready rose on clk_ref tick {burst['tick']}, not {READY_TICK}")
        if ready[0] > rise + USE_DELAY_S:
            problems.append(f"burst {index + 1}: ready rose {burst['wake_us']:.1f} us after en, after the data "
                            f"is used at {USE_DELAY_S * 1e6:.0f} us")

        # servo: an acquisition at the first wake-up alone, then coarse steps only toward the offset
        begun = acquisition_rises[(acquisition_rises > rise) & (acquisition_rises < fall)]
        ended = acquisition_falls[(acquisition_falls > rise) & (acquisition_falls <= fall)]
        use_from = rise + USE_DELAY_S
        walk_from = rise
        if index == 0:
            if len(begun) != 1 or len(ended) != 1:
                problems.append(f"burst 1: {len(begun)} acquisitions begun and {len(ended)} ended at the first "
                                "wake-up, not one")
            else:
                burst["acquisition_tick"] = tick_of(rise, ended[0])
                walk_from = ended[0]
                if burst["acquisition_tick"] != ACQUISITION_TICK:
                    problems.append(f"burst 1: the acquisition ended on clk_ref tick {burst['acquisition_tick']}, "
                                    f"not {ACQUISITION_TICK}")
            use_from = rise + (USE_TICK + 0.5) / CLK_REF_HZ
        elif len(begun):
            problems.append(f"burst {index + 1}: an acquisition at a later wake-up, so the held code was lost")
        steps, last_step, walk_problem = walk(time, samples["code"], walk_from, fall, offset_v, model)
        burst["steps"] = steps
        if walk_problem:
            problems.append(f"burst {index + 1}: {walk_problem}")
        if last_step is not None:
            burst["walk_s"] = last_step - rise
            use_from = max(use_from, last_step + USE_DELAY_S)
        burst["judged_s"] = max(0.0, fall - use_from)
        if steps and burst["judged_s"] < JUDGED_MIN_S:
            problems.append(f"burst {index + 1}: only {burst['judged_s']:.3f} s left to judge after the servo's "
                            f"last step at {burst['walk_s']:.3f} s, not {JUDGED_MIN_S} s")

        used = (time >= use_from) & (time < fall - EDGE_GUARD_S)
        burst.update(rows=int(numpy.count_nonzero(used)), clipped=int(numpy.count_nonzero(used & clipped)),
                     peak_mv=1e3 * float(numpy.max(numpy.abs(vout[used]))) if numpy.any(used) else math.nan)
        not_ready = used & (samples["ready"] != 1.0)
        if numpy.any(not_ready):
            problems.append(f"burst {index + 1}: ready low at {numpy.count_nonzero(not_ready)} used rows, first at "
                            f"{time[not_ready][0]:.6f} s")
        judged = used & ~clipped
        error = vout - NOMINAL_GAIN * amplified
        bound = error_bound(time, amplified, record, model, time - use_from)
        if not numpy.any(judged):
            burst.update(worst_error_mv=math.nan, bound_mv=math.nan, ratio=math.nan, gain=math.nan)
        else:
            ratio = numpy.abs(error[judged]) / bound[judged]
            worst = int(numpy.argmax(ratio))
            burst.update(worst_error_mv=1e3 * error[judged][worst], bound_mv=1e3 * bound[judged][worst],
                         ratio=float(ratio[worst]),
                         gain=float(numpy.dot(vout[judged], amplified[judged]) /
                                    numpy.dot(amplified[judged], amplified[judged])),
                         residue_mv=1e3 * float(numpy.mean(amplified[judged])))
            if abs(burst["residue_mv"]) > model.window_v * 1e3:
                problems.append(f"burst {index + 1}: the servo leaves {burst['residue_mv']:+.3f} mV of the "
                                f"electrode offset, beyond the fine window of {model.window_v * 1e3:.3f} mV")
        if burst["ratio"] > 1.0:
            problems.append(f"burst {index + 1}: error {burst['worst_error_mv']:.3f} mV over its bound "
                            f"{burst['bound_mv']:.3f} mV at {time[judged][worst]:.6f} s")
        if burst["clipped"]:
            problems.append(f"burst {index + 1}: {burst['clipped']} rows at or beyond the output swing of "
                            f"{model.swing_v * 1e3:.0f} mV")
        results.append(burst)

    # power-down: en low away from its edges, outputs held at vss
    active = numpy.zeros_like(time, dtype=bool)
    for rise, fall in zip(en_rises, en_falls):
        active |= (time > rise - EDGE_GUARD_S) & (time < fall + EDGE_GUARD_S)
    asleep = ~active
    if numpy.any(samples["en"][asleep] != 0.0):
        raise CheckError("en high in an output row outside every burst")
    awake_in_power_down = asleep & ((numpy.abs(vout) > 1e-9) | (samples["ready"] != 0.0))
    if numpy.any(awake_in_power_down):
        problems.append(f"{numpy.count_nonzero(awake_in_power_down)} power-down rows with an output or ready, first "
                        f"at {time[awake_in_power_down][0]:.6f} s")
    return results, problems


def check_files(record_path, prefix, model):
    try:
        record = read_record(record_path)
    except RecordError as error:
        raise CheckError(str(error)) from None
    samples, events = read_output(prefix)
    return check(record, samples, events, model)

"""Tests of the record checks, on outputs of a first-order stand-in written as model/records_tb.sv writes them."""
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import check_records  # noqa: E402
from check_records import CheckError, ModelFigures  # noqa: E402
from ecg_records import read_record  # noqa: E402

RECORD = Path(__file__).resolve().parent / "cases" / "ecg_short.csv"
SERVO_RECORD = Path(__file__).resolve().parent / "cases" / "ecg_servo_short.csv"
MODEL = ModelFigures(gain=39.87, bandwidth_hz=5268.0, swing_v=1.2, offset_v=3e-6, noise_v_rthz=50e-9,
                     ripple_v=0.2e-3, wake_error=0.01, coarse_step_v=11.25e-3, window_v=7.3e-3)
TICK = 1 / 32768.0


def tick_time(start, tick):
    """Rising edge of clk_ref tick number tick after start; the testbench's clk_ref rises at (2k+1)/2 periods."""
    return (math.floor((start - TICK / 2) / TICK) + tick) * TICK + TICK / 2


def write_output(prefix, gain=39.87, bandwidth_hz=5268.0, tick=15, power_down_v=0.0, clip_v=None, record=RECORD,
                 acquisition_tick=54, walk_period_s=0.06, walk_sign=1, acquire_again=False, stuck=False):
    """The testbench's two files for a first-order loop of the given gain and bandwidth behind a stand-in servo.

    The servo acquires the first burst's offset, ending on acquisition_tick, and at a later wake-up walks its code
    a unit every walk_period_s from the held one toward the offset (away from it for walk_sign -1), the fine part
    taking the rest up to the window. stuck keeps the code at 0 and the fine part in its window.
    """
    record = read_record(record)
    step = 10e-6
    time = numpy.arange(0, (len(record["vin_v"]) - 1) / record["rate_hz"], step) + 2.5e-6
    vin = numpy.interp(time, numpy.arange(len(record["vin_v"])) / record["rate_hz"], record["vin_v"])
    en = numpy.zeros_like(time, dtype=bool)
    intervals = {"en": [], "ready": [], "acquiring": []}
    ready = numpy.zeros_like(en)
    code = numpy.zeros_like(time)
    servo = numpy.zeros_like(time)
    held = 0
    for index, (start, stop, offset_mv) in enumerate(record["bursts"]):
        inside = (time >= start) & (time < stop)
        en |= inside
        rise = tick_time(start, tick)
        ready |= (time >= rise) & (time < stop)
        wanted = 0 if stuck else round(offset_mv * 1e-3 / MODEL.coarse_step_v)
        intervals["en"].append((start, stop))
        intervals["ready"].append((rise, stop))
        if index == 0 or acquire_again:
            begin, end = tick_time(start, 4) + TICK / 2, tick_time(start, acquisition_tick) + TICK / 2
            intervals["acquiring"].append((begin, end))
            code[inside] = numpy.where(time[inside] < end, wanted // 2, wanted)
        else:
            units = numpy.floor((time[inside] - start) / walk_period_s)
            code[inside] = held + walk_sign * numpy.sign(wanted - held) * numpy.minimum(units, abs(wanted - held))
        held = code[inside][-1]
        fine = numpy.clip(offset_mv * 1e-3 - code[inside] * MODEL.coarse_step_v, -MODEL.window_v, MODEL.window_v)
        servo[inside] = code[inside] * MODEL.coarse_step_v + fine
    decay = math.exp(-step * 2 * math.pi * bandwidth_hz)
    vout = numpy.zeros_like(time)
    state = 0.0
    for index in range(len(time)):
        target = gain * (vin[index] - servo[index])
        state = target + (state - target) * decay if ready[index] or en[index] else 0.0
        vout[index] = state if en[index] else power_down_v
    vout = numpy.clip(vout, -MODEL.swing_v, MODEL.swing_v)
    if clip_v is not None:
        vout = numpy.clip(vout, -clip_v, clip_v)
    rows = ["time_s,vin_diff_v,vin_cm_v,en,ready,vout_diff_v,vout_cm_v,servo_v,code"]
    for index in range(2, len(time), 100):
        rows.append(f"{time[index] + 2.5e-6:.6f},{vin[index]:.9e},0.9,{int(en[index])},{int(ready[index])},"
                    f"{vout[index]:.9e},{0.9 * en[index]},{servo[index]:.9e},{code[index]:.0f}")
    events = ["time_s,en,ready,acquiring", "0.000000005,0,0,0"]
    for moment in sorted({edge for spans in intervals.values() for span in spans for edge in span}):
        levels = [int(any(begin <= moment < end for begin, end in intervals[name]))
                  for name in ("en", "ready", "acquiring")]
        events.append(f"{moment:.9f}," + ",".join(map(str, levels)))
    Path(f"{prefix}.samples.csv").write_text("\n".join(rows) + "\n")
    Path(f"{prefix}.events.csv").write_text("\n".join(events) + "\n")
    return prefix


def problems_of(tmp_path, record=RECORD, model=MODEL, **kwargs):
    prefix = write_output(tmp_path / "out", record=record, **kwargs)
    return check_records.check_files(record, prefix, model)


def test_good_output_passes(tmp_path):
    results, problems = problems_of(tmp_path)
    assert problems == []
    assert [burst["tick"] for burst in results] == [15, 15]
    assert all(burst["gain"] == pytest.approx(39.87, abs=0.01) for burst in results)
    assert all(0.0 < burst["ratio"] < 1.0 for burst in results)
    assert all(430 < burst["wake_us"] < 460 for burst in results)


@pytest.mark.parametrize("gain", [80.0, 20.0, -39.87])
def test_gain_of_two_and_sign_fail(tmp_path, gain):
    _, problems = problems_of(tmp_path, gain=gain)
    assert any("over its bound" in problem for problem in problems)


def test_half_bandwidth_fails(tmp_path):
    _, problems = problems_of(tmp_path, bandwidth_hz=5268.0 / 8)
    assert any("over its bound" in problem for problem in problems)


def test_late_ready_fails(tmp_path):
    results, problems = problems_of(tmp_path, tick=17)
    assert [burst["tick"] for burst in results] == [17, 17]
    assert any("tick 17" in problem for problem in problems)
    assert any("after the data is used" in problem for problem in problems)


def test_early_ready_is_caught(tmp_path):
    _, problems = problems_of(tmp_path, tick=14)
    assert any("tick 14" in problem for problem in problems)


def test_output_in_power_down_fails(tmp_path):
    _, problems = problems_of(tmp_path, power_down_v=0.1)
    assert any("power-down rows" in problem for problem in problems)


def test_clipping_is_flagged(tmp_path):
    # behind the servo the output holds the beats alone, about 40 mV
    prefix = write_output(tmp_path / "out", clip_v=0.025)
    model = ModelFigures(**{**MODEL.__dict__, "swing_v": 0.025})
    results, problems = check_records.check_files(RECORD, prefix, model)
    assert any(burst["clipped"] for burst in results)
    assert any("output swing" in problem for problem in problems)


def test_missing_output_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check_records.check_files(RECORD, tmp_path / "absent", MODEL)


@pytest.mark.parametrize("suffix, old, new, message", [
    (".samples.csv", "time_s,vin_diff_v", "time,vin_diff_v", "header"),
    (".samples.csv", ",1,1,", ",1,x,", "cannot read"),
    (".events.csv", "0.000000005,0,0", "0.000000005,0,x", "cannot read"),
    (".events.csv", "0.000000005,0,0", "0.000000005,0,1", "not low"),
])
def test_garbled_output_fails(tmp_path, suffix, old, new, message):
    prefix = write_output(tmp_path / "out")
    path = Path(f"{prefix}{suffix}")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        check_records.check_files(RECORD, prefix, MODEL)


def test_truncated_output_fails(tmp_path):
    prefix = write_output(tmp_path / "out")
    path = Path(f"{prefix}.samples.csv")
    path.write_text("\n".join(path.read_text().splitlines()[:1000]) + "\n")
    with pytest.raises(CheckError, match="output ends"):
        check_records.check_files(RECORD, prefix, MODEL)


def test_missing_burst_fails(tmp_path):
    prefix = write_output(tmp_path / "out")
    path = Path(f"{prefix}.events.csv")
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(CheckError, match="en bursts"):
        check_records.check_files(RECORD, prefix, MODEL)


def test_ready_tick_counts_from_the_enable_edge():
    period = 1 / 32768.0
    assert check_records.ready_tick(0.1 * period, 14.5 * period) == 15
    assert check_records.ready_tick(0.6 * period, 14.5 * period) == 14
    assert check_records.ready_tick(0.6 * period, 15.5 * period) == 15


# the DC servo: acquisition at the first wake-up, a walk of the held code at a later one

def test_servo_record_passes_with_its_figures(tmp_path):
    results, problems = problems_of(tmp_path, record=SERVO_RECORD)
    assert problems == []
    first, second = results
    assert first["acquisition_tick"] == 54 and first["steps"] == 0
    # 120 mV and 40 mV: codes 11 and 4, so the held code walks 7 units down, one every 60 ms
    assert second["acquisition_tick"] is None and second["steps"] == 7
    assert second["walk_s"] == pytest.approx(7 * 0.06, abs=2e-3)
    assert second["judged_s"] == pytest.approx(second["seconds"] - 7 * 0.06 - 500e-6, abs=2e-3)
    assert all(abs(burst["residue_mv"]) < 7.3 for burst in results)
    assert all(burst["gain"] == pytest.approx(39.87, abs=0.02) for burst in results)


@pytest.mark.parametrize("acquisition_tick", [51, 60])
def test_acquisition_of_another_length_fails(tmp_path, acquisition_tick):
    results, problems = problems_of(tmp_path, record=SERVO_RECORD, acquisition_tick=acquisition_tick)
    assert results[0]["acquisition_tick"] == acquisition_tick
    assert any(f"ended on clk_ref tick {acquisition_tick}" in problem for problem in problems)


def test_acquisition_at_a_later_wake_up_fails(tmp_path):
    _, problems = problems_of(tmp_path, record=SERVO_RECORD, acquire_again=True)
    assert any("burst 2: an acquisition at a later wake-up" in problem for problem in problems)


def test_walk_away_from_the_offset_fails(tmp_path):
    _, problems = problems_of(tmp_path, record=SERVO_RECORD, walk_sign=-1)
    assert any("away from the offset" in problem for problem in problems)


def test_walk_too_slow_to_judge_fails(tmp_path):
    results, problems = problems_of(tmp_path, record=SERVO_RECORD, walk_period_s=0.16)
    assert results[1]["judged_s"] < 0.5
    assert any("left to judge" in problem for problem in problems)


def test_servo_that_removes_nothing_fails(tmp_path):
    _, problems = problems_of(tmp_path, record=SERVO_RECORD, stuck=True)
    assert any("output swing" in problem or "leaves" in problem for problem in problems)


def test_output_judged_against_the_electrode_less_the_correction(tmp_path):
    """A gain of 2 on the amplified input is caught behind the servo as well."""
    _, problems = problems_of(tmp_path, record=SERVO_RECORD, gain=80.0)
    assert any("over its bound" in problem for problem in problems)


@pytest.mark.parametrize("suffix, old, new, message", [
    (".events.csv", "time_s,en,ready,acquiring", "time_s,en,ready", "header"),
    (".samples.csv", ",vout_cm_v,servo_v,code", ",vout_cm_v,servo_v", "header"),
])
def test_output_without_the_servo_columns_fails(tmp_path, suffix, old, new, message):
    prefix = write_output(tmp_path / "out", record=SERVO_RECORD)
    path = Path(f"{prefix}{suffix}")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        check_records.check_files(SERVO_RECORD, prefix, MODEL)


def test_tick_of_a_falling_edge():
    period = 1 / 32768.0
    # en at 0.1 period, so tick 1 rises at 0.5 period and falls at 1.0; tick 52 falls at 52 periods
    assert check_records.tick_of(0.1 * period, 52.0 * period) == 52
    assert check_records.tick_of(0.6 * period, 52.0 * period) == 51

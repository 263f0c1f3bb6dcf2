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
MODEL = ModelFigures(gain=39.87, bandwidth_hz=5268.0, swing_v=1.2, offset_v=3e-6, noise_v_rthz=50e-9,
                     ripple_v=0.2e-3, wake_error=0.01)


def write_output(prefix, gain=39.87, bandwidth_hz=5268.0, tick=15, power_down_v=0.0, clip_v=None):
    """The testbench's two files for a first-order loop of the given gain and bandwidth."""
    record = read_record(RECORD)
    half = 0.5 / 32768.0
    step = 10e-6
    time = numpy.arange(0, (len(record["vin_v"]) - 1) / record["rate_hz"], step) + 2.5e-6
    vin = numpy.interp(time, numpy.arange(len(record["vin_v"])) / record["rate_hz"], record["vin_v"])
    en = numpy.zeros_like(time, dtype=bool)
    events = ["time_s,en,ready", "0.000000005,0,0"]
    ready = numpy.zeros_like(en)
    for start, stop, _ in record["bursts"]:
        en |= (time >= start) & (time < stop)
        rise = (math.floor((start - half) / (2 * half)) + tick) * 2 * half + half
        ready |= (time >= rise) & (time < stop)
        events += [f"{start:.9f},1,0", f"{rise:.9f},1,1", f"{stop:.9f},0,1", f"{stop:.9f},0,0"]
    decay = math.exp(-step * 2 * math.pi * bandwidth_hz)
    vout = numpy.zeros_like(time)
    state = 0.0
    for index in range(len(time)):
        state = gain * vin[index] + (state - gain * vin[index]) * decay if ready[index] or en[index] else 0.0
        vout[index] = state if en[index] else power_down_v
    if clip_v is not None:
        vout = numpy.clip(vout, -clip_v, clip_v)
    rows = ["time_s,vin_diff_v,vin_cm_v,en,ready,vout_diff_v,vout_cm_v"]
    for index in range(2, len(time), 100):
        rows.append(f"{time[index] + 2.5e-6:.6f},{vin[index]:.9e},0.9,{int(en[index])},{int(ready[index])},"
                    f"{vout[index]:.9e},{0.9 * en[index]}")
    Path(f"{prefix}.samples.csv").write_text("\n".join(rows) + "\n")
    Path(f"{prefix}.events.csv").write_text("\n".join(events) + "\n")
    return prefix


def problems_of(tmp_path, **kwargs):
    prefix = write_output(tmp_path / "out", **kwargs)
    return check_records.check_files(RECORD, prefix, MODEL)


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
    prefix = write_output(tmp_path / "out", clip_v=0.25)
    model = ModelFigures(**{**MODEL.__dict__, "swing_v": 0.25})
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

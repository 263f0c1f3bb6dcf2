"""Known-answer tests of the DC servo measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import servo  # noqa: E402
from measure import CHOP_PERIOD, MeasureError  # noqa: E402

VDD = 1.8
STEP_AT = 560e-6


def phase1(time):
    return np.where((time % CHOP_PERIOD) < CHOP_PERIOD / 2, VDD, 0.0)


def write(path, time, *columns):
    rows = [" ".join(f"{t:.12e} {column[k]:.12e}" for column in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def static_wave(path, settled, gain, step=1e-3, offset=0.3):
    """A settled output with chopper ripple, then an input step that the output follows in 20 us."""
    time = np.arange(0, 760e-6 + 1e-9, 0.25e-6)
    after = time > STEP_AT + 0.1e-6
    vid = offset + np.where(after, step, 0.0)
    response = np.where(after, gain * step * (1 - np.exp(-(time - STEP_AT) / 2e-6)), 0.0)
    ripple = 1e-3 * np.where((time % CHOP_PERIOD) < CHOP_PERIOD / 2, 1.0, -1.0)
    vod = settled + response + ripple
    flat = np.zeros_like(time)
    write(path, time, vid, vod, phase1(time), flat, flat, flat)


def test_static_known_answer(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", 12e-3, 39.6)
    static_wave(tmp_path / "servo_minus.txt", -8e-3, 40.3, offset=-0.3)
    figures = servo.servo_static(tmp_path)
    assert figures["vod_plus_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["vod_minus_mv"] == pytest.approx(-8.0, abs=0.01)
    assert figures["vod_worst_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["gain_plus_vv"] == pytest.approx(39.6, rel=1e-3)
    assert figures["gain_minus_vv"] == pytest.approx(40.3, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_static_worst_in_both_orders(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", -5e-3, 40.1)
    static_wave(tmp_path / "servo_minus.txt", 20e-3, 39.0, offset=-0.3)
    figures = servo.servo_static(tmp_path)
    assert figures["vod_worst_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_error_pct"] == pytest.approx(2.5, abs=0.01)


def test_static_inverted_step(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", 0.0, -40.0)
    static_wave(tmp_path / "servo_minus.txt", 0.0, 40.0, offset=-0.3)
    figures = servo.servo_static(tmp_path)
    assert figures["gain_plus_vv"] == pytest.approx(-40.0, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(200.0, abs=0.1)


def test_static_wrong_step(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", 0.0, 40.0, step=2e-3)
    static_wave(tmp_path / "servo_minus.txt", 0.0, 40.0, offset=-0.3)
    with pytest.raises(MeasureError, match="not 1 mV"):
        servo.servo_static(tmp_path)


def test_static_missing_run(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", 0.0, 40.0)
    with pytest.raises(MeasureError, match="missing"):
        servo.servo_static(tmp_path)


def test_static_garbled(tmp_path):
    static_wave(tmp_path / "servo_plus.txt", 0.0, 40.0)
    (tmp_path / "servo_minus.txt").write_text("0 0.3 0 0\n")
    with pytest.raises(MeasureError):
        servo.servo_static(tmp_path)


def corner_wave(path, update_gain, acq_gain, vod=0.02, spacing=1953.1e-6, sign=1.0):
    """vfine moves by update_gain * vod in every update window and by acq_gain * vod every acquisition period."""
    time = np.arange(0, 6.35e-3 + 1e-9, 0.5e-6)
    starts = 200e-6 + spacing * np.arange(4)
    upd = np.zeros_like(time)
    vfd = np.zeros_like(time)
    for start in starts:
        inside = (time >= start) & (time < start + 30.5e-6)
        upd[inside] = VDD
        vfd += sign * update_gain * vod * np.clip((time - start) / 30.5e-6, 0, 1)
    acq = np.where((time >= 6.2e-3) & (time < 6.3e-3), VDD, 0.0)
    periods = np.clip(np.floor((time - 6.2e-3) / CHOP_PERIOD + 1e-9), 0, 5)
    vfd += sign * acq_gain * vod * periods
    write(path, time, np.full_like(time, vod), vfd, upd, acq, phase1(time))


def test_corner_known_answer(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 2.5e-3, 0.4)
    figures = servo.servo_corner(tmp_path)
    assert figures["update_gain"] == pytest.approx(2.5e-3, rel=1e-3)
    assert figures["corner_hz"] == pytest.approx(2.5e-3 / 1953.1e-6 / (2 * math.pi), rel=1e-3)
    assert figures["acq_gain"] == pytest.approx(0.4, rel=1e-3)
    assert figures["acq_tau_us"] == pytest.approx(-20 / math.log(0.6), rel=1e-3)


def test_corner_doubles_with_the_gain(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 5e-3, 0.4)
    assert servo.servo_corner(tmp_path)["corner_hz"] == pytest.approx(5e-3 / 1953.1e-6 / (2 * math.pi), rel=1e-3)


def test_corner_wrong_sign(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 2.5e-3, 0.4, sign=-1.0)
    with pytest.raises(MeasureError, match="against the output"):
        servo.servo_corner(tmp_path)


def test_corner_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        servo.servo_corner(tmp_path)

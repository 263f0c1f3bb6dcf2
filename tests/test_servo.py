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


def corner_wave(path, transfer_gain, acq_gain, injection=0.0, vod=0.02, ripple=0.0):
    """vfine moves by transfer_gain * vod + injection at each phase-1 fall inside an update window, whose
    sign of vod reverses at 1.1 ms, and by acq_gain * vod each acquisition period."""
    time = np.arange(0, 2.25e-3 + 1e-9, 0.25e-6)
    drive = np.where(time < 1.1e-3, vod, -vod)
    upd = np.zeros_like(time)
    vfd = np.zeros_like(time)
    falls = np.arange(10e-6, 2.25e-3, CHOP_PERIOD)
    for start in [200e-6, 444e-6, 688e-6, 932e-6, 1200e-6, 1444e-6, 1688e-6, 1932e-6]:
        stop = start + 30.5e-6
        upd[(time >= start) & (time < stop)] = VDD
        sign = 1.0 if start < 1.1e-3 else -1.0
        for fall in falls[(falls >= start) & (falls <= stop - 1e-6)]:
            vfd += (sign * transfer_gain * vod + injection) * (time > fall + 0.5e-6)
    acq = np.where((time >= 2.1e-3) & (time < 2.2e-3), VDD, 0.0)
    for rise in np.arange(2.1e-3, 2.2e-3, CHOP_PERIOD):
        vfd += acq_gain * (-vod) * (time > rise + 15e-6)
    vfd += ripple * np.where((time % CHOP_PERIOD) < CHOP_PERIOD / 2, 1.0, -1.0)
    write(path, time, drive, vfd, upd, acq, phase1(time))


def test_corner_known_answer(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 2.5e-3, 0.4)
    figures = servo.servo_corner(tmp_path)
    assert figures["transfer_gain"] == pytest.approx(2.5e-3, rel=1e-3)
    assert figures["corner_hz"] == pytest.approx(2.5e-3 / (64 * 20e-6) / (2 * math.pi), rel=1e-3)
    assert figures["null_offset_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["acq_gain"] == pytest.approx(0.4, rel=1e-3)
    assert figures["acq_tau_us"] == pytest.approx(-20 / math.log(0.6), rel=1e-3)


def test_corner_through_chopper_ripple(tmp_path):
    """A 1 mV square wave at the chopper rate on vfine, twenty times a transfer's step, must not move the figures."""
    corner_wave(tmp_path / "servo_corner.txt", 2.5e-3, 0.4, ripple=1e-3)
    figures = servo.servo_corner(tmp_path)
    assert figures["transfer_gain"] == pytest.approx(2.5e-3, rel=1e-2)
    assert figures["null_offset_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["acq_gain"] == pytest.approx(0.4, rel=1e-2)


def test_corner_doubles_with_the_gain(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 5e-3, 0.4)
    assert servo.servo_corner(tmp_path)["corner_hz"] == pytest.approx(5e-3 / (64 * 20e-6) / (2 * math.pi), rel=1e-3)


def test_corner_injection(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", 2.5e-3, 0.4, injection=25e-6)
    figures = servo.servo_corner(tmp_path)
    assert figures["transfer_gain"] == pytest.approx(2.5e-3, rel=1e-3)
    assert figures["null_offset_mv"] == pytest.approx(-10.0, rel=1e-3)


def test_corner_wrong_sign(tmp_path):
    corner_wave(tmp_path / "servo_corner.txt", -2.5e-3, 0.4)
    with pytest.raises(MeasureError, match="against the output"):
        servo.servo_corner(tmp_path)


def test_corner_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        servo.servo_corner(tmp_path)


def window_wave(path, high, low, swap=False, top=0.5):
    """vfine ramps up from vref and back down; above rises at vref + high, below at vref + low, after\n    a start-up pulse of above."""
    time = np.linspace(0, 1.6e-3, 3201)
    vref = np.full_like(time, VDD / 2)
    offset = np.where(time < 600e-6, top * time / 600e-6, top - 0.9 * (time - 600e-6) / 1e-3)
    above = np.where((offset > high) & (time < 600e-6), VDD, 0.0)
    below = np.where(offset < low, VDD, 0.0)
    if swap:
        above, below = below, above
    above[time < 20e-6] = VDD
    write(path, time, vref + offset, vref, above, below)


def test_window_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    window_wave(tmp_path / "servo_window.txt", 0.33, -0.3)
    figures = servo.servo_window(tmp_path)
    assert figures["window_high_mv"] == pytest.approx(330.0, abs=1.0)
    assert figures["window_low_mv"] == pytest.approx(-300.0, abs=1.0)
    assert figures["window_error_pct"] == pytest.approx(10.0, abs=0.4)
    assert figures["fine_reach_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["fine_reach_steps"] == pytest.approx(400.0 / 450.0, abs=0.01)


def test_fine_reach_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    window_wave(tmp_path / "servo_window.txt", 0.15, -0.3, top=0.2)
    assert servo.servo_window(tmp_path)["fine_reach_mv"] == pytest.approx(200.0, abs=1.0)


def test_window_worst_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    window_wave(tmp_path / "servo_window.txt", 0.3, -0.24)
    assert servo.servo_window(tmp_path)["window_error_pct"] == pytest.approx(20.0, abs=0.4)


def test_window_swapped_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    window_wave(tmp_path / "servo_window.txt", 0.3, -0.3, swap=True)
    with pytest.raises(MeasureError, match="window runs from"):
        servo.servo_window(tmp_path)


def test_window_no_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    window_wave(tmp_path / "servo_window.txt", 0.3, -0.3)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        servo.servo_window(tmp_path)


def test_window_high_at_start(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    window_wave(tmp_path / "servo_window.txt", -0.1, -0.3)
    with pytest.raises(MeasureError, match="high when"):
        servo.servo_window(tmp_path)


def wakeup_wave(path, settle_at, final=0.002, ready_at=478e-6, dip=-0.2):
    """en at 20 us, the output held at dip, then a 10 us exponential that is within 4 mV of final at settle_at."""
    time = np.arange(0, 0.65e-3 + 1e-9, 0.25e-6)
    en = np.where(time >= 20e-6, VDD, 0.0)
    clock = np.where(((time - 7e-6) % 30.5176e-6) < 15.2588e-6, VDD, 0.0) * (time >= 7e-6)
    ready = np.where(time >= ready_at, VDD, 0.0)
    start = settle_at - 10e-6 * math.log(abs(dip - final) / 4e-3)
    vod = np.where(time < start, dip, final + (dip - final) * np.exp(-(time - start) / 10e-6))
    write(path, time, en, clock, ready, vod, np.zeros_like(time))


def test_wakeup_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wakeup_wave(tmp_path / "servo_wakeup.txt", 300e-6)
    figures = servo.servo_wakeup(tmp_path)
    # the period mean trails the waveform by up to a period
    assert 280.0 < figures["t_wake_us"] < 300.5
    assert figures["vout_final_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["ready_tick"] == 15


def test_wakeup_slower_from_above(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wakeup_wave(tmp_path / "servo_wakeup.txt", 560e-6, dip=0.2)
    assert 540.0 < servo.servo_wakeup(tmp_path)["t_wake_us"] < 560.5


def test_wakeup_never_settles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.arange(0, 0.65e-3 + 1e-9, 0.25e-6)
    en = np.where(time >= 20e-6, VDD, 0.0)
    vod = 0.1 * np.sin(2 * math.pi * time / 200e-6)
    write(tmp_path / "servo_wakeup.txt", time, en, en, en, vod, vod)
    with pytest.raises(MeasureError):
        servo.servo_wakeup(tmp_path)


def test_wakeup_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="missing"):
        servo.servo_wakeup(tmp_path)


def powerdown_wave(path, servo, macro, disable=350e-6, ready_high=False):
    """Both currents high while awake, then decaying to their power-down levels with chopper-rate ripple."""
    time = np.linspace(0, 0.56e-3, 56001)
    en = np.where((time > 20e-6) & (time < disable), VDD, 0.0)
    clock = np.where((time % 30.5176e-6) < 15.2588e-6, VDD, 0.0)
    ready = np.where((time > 478e-6) if ready_high else (time < 0), VDD, 0.0)
    ripple = 20e-9 * np.where((time % CHOP_PERIOD) < CHOP_PERIOD / 2, 1.0, -1.0)
    after = np.exp(-np.clip(time - disable, 0, None) / 5e-6)
    imacro = -np.where(time < disable, 15e-6, macro + 15e-6 * after) + ripple
    iservo = -np.where(time < disable, 3e-6, servo + 3e-6 * after) - ripple
    write(path, time, en, clock, ready, imacro, iservo)


def test_powerdown_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    powerdown_wave(tmp_path / "servo_powerdown.txt", 40e-9, 180e-9)
    figures = servo.servo_powerdown(tmp_path)
    assert figures["i_servo_na"] == pytest.approx(40, rel=1e-3)
    assert figures["i_macro_na"] == pytest.approx(180, rel=1e-3)
    assert figures["i_total_na"] == pytest.approx(220, rel=1e-3)


def test_powerdown_columns_in_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    powerdown_wave(tmp_path / "servo_powerdown.txt", 180e-9, 40e-9)
    figures = servo.servo_powerdown(tmp_path)
    assert figures["i_servo_na"] == pytest.approx(180, rel=1e-3)
    assert figures["i_macro_na"] == pytest.approx(40, rel=1e-3)


def test_powerdown_ready_left_high(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    powerdown_wave(tmp_path / "servo_powerdown.txt", 40e-9, 180e-9, ready_high=True)
    with pytest.raises(MeasureError, match="ready is still high"):
        servo.servo_powerdown(tmp_path)


def test_powerdown_record_too_short(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    powerdown_wave(tmp_path / "servo_powerdown.txt", 40e-9, 180e-9, disable=0.4e-3)
    with pytest.raises(MeasureError, match="too soon"):
        servo.servo_powerdown(tmp_path)


def test_powerdown_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        servo.servo_powerdown(tmp_path)

"""Known-answer tests of the model bench's measurements and of the model's parameter reader."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = model.CHOP_PERIOD


# decks and printed figures

def test_flatten_inlines_relative_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.inc\n.include /abs/models.lib\n.end\n")
    lines = model.flatten(tmp_path / "deck.sp", root=tmp_path)
    assert lines == ["title", "r1 a b 1k", ".include /abs/models.lib", ".end"]


def test_flatten_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.inc\n")
    with pytest.raises(MeasureError):
        model.flatten(tmp_path / "deck.sp", root=tmp_path)


def test_corner_deck_keeps_title_first(tmp_path):
    (tmp_path / "deck.sp").write_text("model_core: title\nv1 a 0 1\n.end\n")
    text = model.corner_deck(tmp_path / "deck.sp", "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[:3] == ["model_core: title", ".include /run/header.spice", ".include /run/cells.spice"]


def test_printed_takes_last_value():
    text = "vn_50khz = 40\nnoise\nvn_50khz = 47.5\ncin_pp = 8.3e-12\n"
    assert model.printed(text, ["vn_50khz", "cin_pp"]) == {"vn_50khz": 47.5, "cin_pp": 8.3e-12}


@pytest.mark.parametrize("text", ["cin_pp = 8.3e-12\n", "vn_50khz = nan\n", "vn_50khz = 4x7\n"])
def test_printed_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model.printed(text, ["vn_50khz"])


def test_run_ngspice_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector * 2\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        model.run_ngspice(deck, tmp_path)


def test_run_model_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, CASES / "model_params_good.txt")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["model.py"])
    assert model.main() == 1
    assert "not set" in capsys.readouterr().err


# parameters

def test_capacitors_subtract_cross_coupling():
    values = {"cin_pp": 8.4e-12, "cin_np": 0.02e-12, "cin_nn": 8.3e-12, "cin_pn": 0.04e-12,
              "cfb_pp": 210e-15, "cfb_np": 1e-15, "cfb_nn": 208e-15, "cfb_pn": 3e-15}
    cin, cfb = model.capacitors(values)
    assert cin == pytest.approx(8.32e-12) and cfb == pytest.approx(207e-15)


def test_capacitors_garbled_fails():
    values = {"cin_pp": 1e-15, "cin_np": 2e-15, "cin_nn": 1e-15, "cin_pn": 2e-15,
              "cfb_pp": 2e-13, "cfb_np": 0, "cfb_nn": 2e-13, "cfb_pn": 0}
    with pytest.raises(MeasureError):
        model.capacitors(values)


def one_pole_ota(a_dc=2e6, f_unity=250e3, beta=0.021, second_pole=None):
    frequency = 10 ** np.arange(-3, 7.01, 0.1)
    gain = a_dc / (1 + 1j * frequency * a_dc / f_unity)
    if second_pole:
        gain = gain / (1 + 1j * frequency / second_pole) ** 2
    return frequency, gain, gain * beta


def test_one_pole_known_answer():
    a_dc, f_unity, beta = model.one_pole(*one_pole_ota())
    assert a_dc == pytest.approx(2e6, rel=1e-3)
    assert f_unity == pytest.approx(250e3, rel=1e-3)
    assert beta == pytest.approx(0.021, rel=1e-3)


def test_one_pole_tells_feedback_factors_apart():
    assert model.one_pole(*one_pole_ota(beta=0.042))[2] == pytest.approx(0.042, rel=1e-3)
    assert model.one_pole(*one_pole_ota(f_unity=125e3))[1] == pytest.approx(125e3, rel=1e-3)


def test_one_pole_second_pole_near_crossover_fails():
    with pytest.raises(MeasureError):
        model.one_pole(*one_pole_ota(second_pole=8e3))


def test_one_pole_gain_still_falling_at_lowest_frequency_fails():
    frequency, gain, loop = one_pole_ota(a_dc=1e9)
    with pytest.raises(MeasureError):
        model.one_pole(frequency, gain, loop)


def test_one_pole_loop_never_crossing_fails():
    frequency, gain, _ = one_pole_ota()
    with pytest.raises(MeasureError):
        model.one_pole(frequency, gain, gain * 1e-6)


def test_summing_capacitance():
    beta = 0.2e-12 / (8e-12 + 0.2e-12 + 1.4e-12)
    assert model.summing_capacitance(8e-12, 0.2e-12, beta) == pytest.approx(1.4e-12)
    with pytest.raises(MeasureError):
        model.summing_capacitance(8e-12, 0.2e-12, 0.05)


def test_write_parameters(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS}
    model.write_parameters(tmp_path / "p.txt", values, "benches/model.py at corner tt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert lines[0] == "# generated by benches/model.py at corner tt"
    assert [line.split()[0] for line in lines[1:]] == model.PARAMETERS
    del values["offset"]
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "q.txt", values, "x")


# settling and reversal

def test_settled_level_known_answer():
    centres = np.arange(10) * PERIOD
    level, tau = model.settled_level(centres, 0.2 - 0.05 * np.exp(-centres / 30e-6))
    assert level == pytest.approx(0.2, abs=1e-9)
    assert tau == pytest.approx(30e-6, rel=1e-4)


def test_settled_level_from_above():
    centres = np.arange(8) * PERIOD
    level, tau = model.settled_level(centres, -0.2 + 0.1 * np.exp(-centres / 60e-6))
    assert level == pytest.approx(-0.2, abs=1e-9)
    assert tau == pytest.approx(60e-6, rel=1e-4)


@pytest.mark.parametrize("means", [np.linspace(0, 1, 10), np.r_[np.zeros(5), np.ones(5)]])
def test_settled_level_not_one_pole_fails(means):
    with pytest.raises(MeasureError):
        model.settled_level(np.arange(10) * PERIOD, means)


def test_settled_level_too_short_fails():
    with pytest.raises(MeasureError):
        model.settled_level(np.arange(4) * PERIOD, np.ones(4))


def reversal_wave(gain=40.0, offset=1e-3, tau=30e-6, swing=5e-3, ripple=0.02):
    """Chopped output: one-pole steps at 105 us and 305 us, a chopper-frequency square on top."""
    time = np.arange(0, 505e-6, 0.1e-6)
    vid = np.where(time < 305e-6, swing, -swing)
    first = np.where(time >= 105e-6, 1 - np.exp(-(time - 105e-6) / tau), 0.0)
    second = np.where(time >= 305e-6, 1 - np.exp(-(time - 305e-6) / tau), 0.0)
    vod = offset * (time >= 105e-6) + gain * swing * (first - 2 * second)
    vod = vod + ripple * np.where(((time - 5e-6) % PERIOD) < PERIOD / 2, 1.0, -1.0)
    return {"time": time, "vid": vid, "vod": vod}


def test_reversal_gain_known_answer():
    gain, offset, tau = model.reversal_gain(reversal_wave(), model.TRANSISTOR_WINDOWS)
    assert gain == pytest.approx(40.0, rel=1e-4)
    assert offset == pytest.approx(1e-3, abs=2e-6)
    assert tau == pytest.approx(30e-6, rel=1e-2)


def test_reversal_gain_tells_gains_apart():
    assert model.reversal_gain(reversal_wave(gain=20.0), model.TRANSISTOR_WINDOWS)[0] == pytest.approx(20.0, rel=1e-4)


def test_reversal_gain_inverted_output_fails():
    with pytest.raises(MeasureError):
        model.reversal_gain(reversal_wave(gain=-40.0), model.TRANSISTOR_WINDOWS)


def test_reversal_gain_without_reversal_fails():
    wave = reversal_wave()
    wave["vid"] = np.full_like(wave["time"], 5e-3)
    with pytest.raises(MeasureError):
        model.reversal_gain(wave, model.TRANSISTOR_WINDOWS)


def test_gain_error_both_orders():
    assert model.gain_error_pct(39.6, 40.0) == pytest.approx(1.0)
    assert model.gain_error_pct(40.0, 39.6) == pytest.approx(0.4 / 39.6 * 100)
    with pytest.raises(MeasureError):
        model.gain_error_pct(40.0, 0.0)


# model figures from waveforms

def test_wake_time_of_a_step():
    time = np.arange(0, 650e-6, 0.1e-6)
    wave = {"time": time, "en": np.where(time >= 20e-6, 1.0, 0.0), "vod": np.where(time >= 145e-6, 0.4, 0.0)}
    wake, final = model.wake_time(wave)
    # the trailing period mean reaches 396 mV once 99 % of the period lies after the step
    assert wake == pytest.approx(145e-6 + 0.99 * PERIOD - 20e-6, abs=0.6e-6)
    assert final == pytest.approx(0.4)


def test_wake_time_without_output_fails():
    time = np.arange(0, 650e-6, 0.1e-6)
    wave = {"time": time, "en": np.where(time >= 20e-6, 1.0, 0.0), "vod": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        model.wake_time(wave)


def test_tone_bandwidth_of_one_pole():
    time = np.arange(0, 11.001e-3, 0.1e-6)
    vid = np.zeros_like(time)
    vod = np.zeros_like(time)
    for frequency in model.TONES:
        response = 40 / (1 + 1j * frequency / 5000.0)
        vid += 2.5e-3 * np.sin(2 * np.pi * frequency * time)
        vod += 2.5e-3 * abs(response) * np.sin(2 * np.pi * frequency * time + np.angle(response))
    gain, bandwidth = model.tone_bandwidth({"time": time, "vid": vid, "vod": vod})
    assert gain == pytest.approx(40 / math.hypot(1, 100 / 5000.0), rel=1e-3)
    assert bandwidth == pytest.approx(5000.0, rel=1e-2)


# the model's parameter reader, in Icarus

def read_in_model(tmp_path, name):
    binary = tmp_path / "reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/halec_model.sv"),
                    str(ROOT / "rtl/halec_seq.sv"), str(CASES / "model_reader_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / name}"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_reader_good_file(tmp_path):
    status, text = read_in_model(tmp_path, "model_params_good.txt")
    assert status == 0 and "FATAL" not in text
    gain = float(text.split("gain = ")[1].split()[0])
    bandwidth = float(text.split("bandwidth = ")[1].split()[0])
    beta = 2.0914e-13 / (8.376e-12 + 2.0914e-13 + 1.3986e-12)
    assert gain == pytest.approx(8.376e-12 / 2.0914e-13 / (1 + 1 / (2.1135e6 * beta)), rel=1e-6)
    assert bandwidth == pytest.approx(2.523e5 * (beta + 1 / 2.1135e6), rel=1e-6)
    assert "vout_cm = 0.000" in text


@pytest.mark.parametrize("name", ["model_params_missing.txt", "model_params_unknown.txt", "model_params_garbled.txt",
                                  "model_params_twice.txt", "model_params_extra.txt", "model_params_nowhere.txt"])
def test_reader_refuses_bad_file(tmp_path, name):
    status, text = read_in_model(tmp_path, name)
    assert status != 0 and "FATAL" in text


# the model itself, through the bench's runs

def test_model_runs(tmp_path):
    waves = model.run_model(tmp_path, CASES / "model_params_good.txt")
    wake = waves["wake"]
    before = wake["time"] < 20e-6
    assert np.all(wake["vod"][before] == 0) and np.all(wake["vcm"][before] == 0)
    assert wake["vcm"][-1] == pytest.approx(0.9)
    beta = 2.0914e-13 / (8.376e-12 + 2.0914e-13 + 1.3986e-12)
    expected = 8.376e-12 / 2.0914e-13 / (1 + 1 / (2.1135e6 * beta))
    assert model.reversal_gain(waves["gain"], model.MODEL_WINDOWS)[0] == pytest.approx(expected, rel=2e-3)
    assert model.tone_bandwidth(waves["tones"])[1] == pytest.approx(2.523e5 * beta, rel=1e-2)
    # released at clk_ref tick 6 (190 us), moving from the next clk_chop rising edge (205 us)
    moving = wake["time"][np.nonzero(wake["vod"])[0][0]]
    assert 205e-6 < moving < 206e-6
    assert wake["ready"][-1] == 1

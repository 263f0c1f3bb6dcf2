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

def read_in_model(tmp_path, name, servo="servo_params_good.txt", *arguments):
    binary = tmp_path / "reader.vvp"
    sources = ["model/halec_model.sv", "model/halec_servo_model.sv", "rtl/halec_seq.sv", "rtl/halec_servo_ctl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in sources],
                    str(CASES / "model_reader_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / name}", f"+servo={CASES / servo}",
                             *arguments], capture_output=True, text=True)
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
    waves = model.run_model(tmp_path, CASES / "model_params_good.txt", CASES / "servo_params_good.txt",
                            cases=("wake", "gain", "tones"))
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


# the servo's parameter reader and power-up state, in Icarus

def stated_servo(text):
    line = next(line for line in text.splitlines() if line.startswith("halec_servo_model: coarse step"))
    numbers = [float(word) for word in line.replace(",", " ").split() if word[0] in "-0123456789"]
    return dict(zip(["step_mv", "reach_mv", "window_low_mv", "window_high_mv", "corner_hz"], numbers))


def test_servo_reader_good_file(tmp_path):
    status, text = read_in_model(tmp_path, "model_params_good.txt")
    assert status == 0 and "FATAL" not in text
    stated = stated_servo(text)
    assert stated["step_mv"] == pytest.approx(1.8 / 160 * 1e3, rel=1e-4)
    assert stated["reach_mv"] == pytest.approx(0.9 / 40 * 1e3, rel=1e-4)
    assert stated["window_high_mv"] == pytest.approx(292.8 / 40, rel=1e-3)
    assert stated["window_low_mv"] == pytest.approx(-299.8 / 40, rel=1e-3)
    assert stated["corner_hz"] == pytest.approx(3.471e-3 * 50e3 / 64 / (2 * math.pi), rel=1e-3)
    # held registers at 0 fail the control's check, so the first wake-up acquires
    assert "servo_valid = 0" in text


@pytest.mark.parametrize("held", [-5, 27])
def test_servo_held_code_loaded_valid(tmp_path, held):
    status, text = read_in_model(tmp_path, "model_params_good.txt", "servo_params_good.txt", f"+servo_held={held}")
    assert status == 0
    assert f"servo_code = {held}\n" in text and "servo_valid = 1" in text


@pytest.mark.parametrize("name, arguments", [
    ("servo_params_missing.txt", ()), ("servo_params_garbled.txt", ()), ("servo_params_unknown.txt", ()),
    ("servo_params_bits.txt", ()), ("servo_params_divide.txt", ()), ("servo_params_window.txt", ()),
    ("servo_params_nowhere.txt", ()), ("servo_params_good.txt", ("+servo_held=32",))])
def test_servo_reader_refuses_bad_file(tmp_path, name, arguments):
    status, text = read_in_model(tmp_path, "model_params_good.txt", name, *arguments)
    assert status != 0 and "FATAL" in text


# the servo in the model

def acquired(tmp_path, vin_mv, stop_us=2000.0, held=()):
    waves = model.run_model(tmp_path, CASES / "model_params_good.txt", CASES / "servo_params_good.txt",
                            cases=("acquire",), extra=(f"+vin_mv={vin_mv}", f"+stop_us={stop_us}", *held))
    return waves["acquire"]


@pytest.mark.parametrize("vin_mv, code", [(300.0, 27), (-300.0, -27), (137.0, 12), (-137.0, -12), (2.0, 0)])
def test_first_wake_up_acquires(tmp_path, vin_mv, code):
    wave = acquired(tmp_path, vin_mv)
    ends = np.nonzero((wave["acquiring"][:-1] == 1) & (wave["acquiring"][1:] == 0))[0]
    assert len(ends) == 1
    assert model.ref_tick(20e-6, wave["time"][ends[0] + 1]) == 54
    assert wave["code"][-1] == code
    # the fine part takes what the coarse code leaves, to within the model's offset and noise
    assert abs(wave["vod"][-1]) < 2e-3
    assert wave["servo"][-1] == pytest.approx(vin_mv * 1e-3, abs=60e-6)


def test_saturated_until_acquired(tmp_path):
    wave = acquired(tmp_path, 300.0)
    released = (wave["time"] > 250e-6) & (wave["time"] < 300e-6)
    assert np.all(np.abs(wave["vod"][released]) == pytest.approx(1.8))


def test_fine_loop_corner_with_a_held_code(tmp_path):
    """5 mV with the held code 0: the output decays from 200 mV at the corner g x 781 / (2 pi), 0.4316 Hz."""
    wave = acquired(tmp_path, 5.0, stop_us=100e3, held=("+servo_held=0",))
    start = (wave["time"] > 1e-3) & (wave["time"] < 2e-3)
    level = float(np.mean(wave["vod"][start]))
    assert level == pytest.approx(0.2 * 40.0486 / 40, rel=2e-3)
    expected = level * math.exp(-2 * math.pi * 0.4316 * (0.1 - 2.1e-3))
    assert wave["vod"][-1] == pytest.approx(expected, rel=0.03)
    assert np.all(wave["acquiring"] == 0) and np.all(wave["code"] == 0)


# in-band activity

def test_band_rms_known_answer():
    time = np.arange(4000) * 1e-3
    tone = 1e-6 * np.sin(2 * np.pi * 10.25 * time)
    assert model.band_rms(time, tone, 0.5, 150.0) == pytest.approx(1e-6 / math.sqrt(2), rel=0.02)
    # tones outside the band and a slow drift are left out
    outside = 5e-6 * np.sin(2 * np.pi * 300.0 * time) + 20e-6 * time + 3e-6 * np.sin(2 * np.pi * 0.05 * time)
    assert model.band_rms(time, tone + outside, 0.5, 150.0) == pytest.approx(1e-6 / math.sqrt(2), rel=0.05)


def test_band_rms_of_white_noise():
    generator = np.random.default_rng(3)
    time = np.arange(8000) * 1e-3
    density = 100e-9
    value = density * math.sqrt(500.0) * generator.standard_normal(len(time))
    assert model.band_rms(time, value, 0.5, 150.0) == pytest.approx(density * math.sqrt(149.5), rel=0.05)
    assert model.band_rms(time, 2 * value, 0.5, 150.0) == pytest.approx(2 * density * math.sqrt(149.5), rel=0.05)


@pytest.mark.parametrize("time, value", [
    (np.arange(4000) * 1e-3, np.r_[np.zeros(3999), np.nan]),
    (np.r_[np.arange(2000) * 1e-3, 2.5 + np.arange(2000) * 1e-3], np.zeros(4000)),
    (np.arange(1000) * 1e-3, np.zeros(1000)),
    (np.arange(10) * 1e-3, np.zeros(10))])
def test_band_rms_garbled_record_fails(time, value):
    with pytest.raises(MeasureError):
        model.band_rms(time, value, 0.5, 150.0)


def servo_wave(acquisition_end=52.5, codes=(12,), seconds=4.4):
    period = model.CLK_REF_PERIOD
    first = model.CLK_REF_FIRST_RISE + period
    time = np.r_[np.arange(0, 5e-3, 10e-6), np.arange(5e-3, seconds, 1e-3)]
    en = (time >= 20e-6).astype(float)
    acquiring = ((time >= 130e-6) & (time < first + (acquisition_end - 1) * period)).astype(float)
    code = np.full_like(time, codes[0])
    if len(codes) > 1:
        code[time > 2.0] = codes[1]
    generator = np.random.default_rng(5)
    servo = 0.137 + 1e-6 * np.sin(2 * np.pi * 20.0 * time) + 1e-9 * generator.standard_normal(len(time))
    return {"time": time, "en": en, "acquiring": acquiring, "code": code, "vid": np.full_like(time, 0.137),
            "servo": servo, "transfers": np.floor(781.0 * time)}


def test_servo_figures_known_answer():
    figures = model.servo_figures(servo_wave(), 3.471e-3)
    assert figures["acquisition_tick"] == 52
    assert figures["code"] == 12
    assert figures["transfers_per_s"] == pytest.approx(781.0, rel=1e-3)
    assert figures["corner_hz"] == pytest.approx(3.471e-3 * 781.0 / (2 * math.pi), rel=1e-3)
    assert figures["inband_uvrms"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert abs(figures["residue_uv"]) < 0.01
    assert model.servo_figures(servo_wave(acquisition_end=26.5), 3.471e-3)["acquisition_tick"] == 26


@pytest.mark.parametrize("wave", [servo_wave(codes=(12, 13)), servo_wave(seconds=3.0)])
def test_servo_figures_unsteady_or_short_fails(wave):
    with pytest.raises(MeasureError):
        model.servo_figures(wave, 3.471e-3)


def test_ref_tick_counts_from_the_enable_edge():
    period, first = model.CLK_REF_PERIOD, model.CLK_REF_FIRST_RISE + model.CLK_REF_PERIOD
    assert model.ref_tick(20e-6, first + 51.5 * period) == 52
    assert model.ref_tick(20e-6, first + 50.6 * period) == 51
    with pytest.raises(MeasureError):
        model.ref_tick(20e-6, 10e-6)

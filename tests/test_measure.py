"""Known-answer tests of the bench measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = measure.CHOP_PERIOD
CASES = Path(__file__).resolve().parent / "cases"


def square(time, amplitude=1.0):
    return amplitude * np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)


def phase1(time, stop_at=None):
    """The chopper's phase 1, high in the first half of every period, stopped low after stop_at."""
    phase = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    return phase if stop_at is None else np.where(time < stop_at, phase, 0.0)


def write(path, time, *columns):
    """An ngspice wrdata file: time and value, repeated for each column."""
    rows = [" ".join(f"{t:.12e} {column[k]:.12e}" for column in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


# waveform files

def test_read_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write(tmp_path / "w.txt", time, 2 * time, -time)
    wave = measure.read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(wave["a"], 2 * time) and np.allclose(wave["b"], -time)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-6 nonsense\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.read_wrdata(tmp_path / "w.txt", ["a"])


def test_read_wrdata_wrong_width(tmp_path):
    time = np.linspace(0, 1e-3, 5)
    write(tmp_path / "w.txt", time, time)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "w.txt", ["a", "b"])


def test_read_wrdata_time_backwards(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n2e-6 1\n1e-6 1\n")
    with pytest.raises(MeasureError, match="time goes back"):
        measure.read_wrdata(tmp_path / "w.txt", ["a"])


def test_read_wrdata_equal_times(tmp_path):
    # two rows at one time, as ngspice writes at a femtosecond step, are kept
    (tmp_path / "w.txt").write_text("0 0\n1e-6 0\n1e-6 1.8\n2e-6 1.8\n")
    wave = measure.read_wrdata(tmp_path / "w.txt", ["a"])
    assert list(wave["time"]) == [0, 1e-6, 1e-6, 2e-6]
    assert measure.edge_time(wave["time"], wave["a"], 0.9) == pytest.approx(1e-6)


def test_read_wrdata_time_stands_still(tmp_path):
    (tmp_path / "w.txt").write_text("1e-6 0\n1e-6 1\n")
    with pytest.raises(MeasureError, match="does not advance"):
        measure.read_wrdata(tmp_path / "w.txt", ["a"])


# averages

def test_window_means_removes_ripple():
    time = np.linspace(0, 10 * PERIOD, 20001)
    centres, means = measure.window_means(time, 0.25 + square(time, 0.1), 0, 10 * PERIOD)
    assert len(centres) == 10
    assert np.allclose(means, 0.25, atol=1e-4)


def test_window_means_outside_record():
    time = np.linspace(0, 5 * PERIOD, 101)
    with pytest.raises(MeasureError, match="cover"):
        measure.window_means(time, time, 0, 10 * PERIOD)


def test_trailing_mean_of_ramp():
    time = np.linspace(0, 10 * PERIOD, 4001)
    grid, means = measure.trailing_mean(time, time)
    assert np.allclose(means, grid - PERIOD / 2, atol=1e-9)


# tones

def test_tone_amplitudes_known():
    time = np.linspace(0, 5e-3, 2001)
    value = 0.3 + 20 * time + 0.04 * np.sin(2 * np.pi * 100 * time + 0.3) + 0.02 * np.sin(2 * np.pi * 2000 * time - 1.0)
    (low, phase_low), (high, phase_high) = measure.tone_amplitudes(time, value, [100, 2000])
    assert low == pytest.approx(0.04, rel=1e-6) and high == pytest.approx(0.02, rel=1e-6)
    assert phase_low == pytest.approx(0.3, abs=1e-6) and phase_high == pytest.approx(-1.0, abs=1e-6)


def test_bandwidth_one_pole():
    corner = 5000.0
    gain = lambda f: 40 / math.sqrt(1 + (f / corner) ** 2)  # noqa: E731
    assert measure.bandwidth_from_tones(gain(100), 100, gain(2000), 2000) == pytest.approx(corner, rel=1e-9)


def test_bandwidth_gains_swapped():
    with pytest.raises(MeasureError):
        measure.bandwidth_from_tones(37.0, 100, 39.9, 2000)


# settling and edges

def test_settling_time_exponential():
    tau, start = 40e-6, 50e-6
    time = np.linspace(0, 1e-3, 100001)
    value = np.where(time < start, 0.0, 0.4 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(0.4 / 4e-3)
    assert measure.settling_time(time, value, 0.4, 4e-3, start) == pytest.approx(expected, rel=1e-3)


def test_settling_time_falling_side():
    time = np.linspace(0, 1e-3, 10001)
    value = 0.4 + 0.1 * np.exp(-time / 100e-6)
    assert measure.settling_time(time, value, 0.4, 1e-3) == pytest.approx(100e-6 * math.log(100), rel=1e-3)


def test_settling_never():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="end of the record"):
        measure.settling_time(time, 0.3 * np.ones_like(time), 0.4, 4e-3)


def test_edge_time_sense():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where((time > 1e-6) & (time < 3e-6), 1.8, 0.0)
    assert measure.edge_time(time, value, 0.9, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert measure.edge_time(time, value, 0.9, rising=False) == pytest.approx(3e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.edge_time(time, value, 0.9, rising=True, start=3.5e-6)


# loop gain

def two_pole_loop(frequency, dc=1e4, first=10.0, second=1e5):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 8, 4001)
    margin, unity = measure.phase_margin(frequency, two_pole_loop(frequency))
    # unity near 1e5 Hz: |T| = 1e4*10/f/sqrt(1+(f/1e5)^2) = 1 gives f = 78.6 kHz, PM = 90 - atan(0.786)
    assert unity == pytest.approx(78615, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=0.2)


def test_phase_margin_inverted_loop_is_negative():
    frequency = np.logspace(0, 8, 4001)
    margin, _ = measure.phase_margin(frequency, -two_pole_loop(frequency))
    assert margin == pytest.approx(-(180 - (90 - math.degrees(math.atan(0.78615)))), abs=0.2)


def test_phase_margin_takes_last_crossing():
    frequency = np.logspace(-2, 8, 5001)
    # a DC path keeps |T| below unity at the lowest frequencies, so the first crossing rises
    high_pass = 1j * frequency / 1e3 / (1 + 1j * frequency / 1e3)
    loop = two_pole_loop(frequency) * high_pass
    assert abs(loop[0]) < 1
    margin, unity = measure.phase_margin(frequency, loop)
    assert unity == pytest.approx(78615, rel=5e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.78615)) + math.degrees(math.atan(1e3 / 78615)), abs=0.3)


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 2, 101)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, two_pole_loop(frequency))


def write_loop(stem, frequency, loop):
    """Voltage- and current-run files whose Middlebrook combination is loop: Tv = Ti = 2 T + 1."""
    ratio = 2 * loop + 1
    for run in ("v", "i"):
        write(Path(f"{stem}_{run}.txt"), frequency, ratio.real, ratio.imag)


def test_middlebrook_known_answers():
    # equal ratios X give (X - 1) / 2; an ideal current run (Ti huge) leaves Tv, and the other way round
    assert measure.middlebrook(49.0, 49.0) == pytest.approx(24.0)
    assert measure.middlebrook(-49.0, -49.0) == pytest.approx(-25.0)
    assert measure.middlebrook(30.0, 1e12) == pytest.approx(30.0, rel=1e-9)
    assert measure.middlebrook(1e12, 30.0) == pytest.approx(30.0, rel=1e-9)
    assert measure.middlebrook(30.0, 60.0) == pytest.approx((1800 - 1) / 92)


def test_read_loop_frequencies_differ(tmp_path):
    frequency = np.logspace(0, 8, 201)
    loop = two_pole_loop(frequency)
    write(tmp_path / "s_v.txt", frequency, loop.real, loop.imag)
    write(tmp_path / "s_i.txt", frequency * 1.01, loop.real, loop.imag)
    with pytest.raises(MeasureError, match="different frequencies"):
        measure.read_loop(tmp_path / "s")


def test_read_loop_missing_current_run(tmp_path):
    frequency = np.logspace(0, 8, 201)
    loop = two_pole_loop(frequency)
    write(tmp_path / "s_v.txt", frequency, loop.real, loop.imag)
    with pytest.raises(MeasureError, match="missing"):
        measure.read_loop(tmp_path / "s")


def test_phase_margin_refuses_noisy_crossover():
    frequency = np.logspace(0, 8, 4001)
    loop = two_pole_loop(frequency)
    # a bump of 30 % near the crossover, as numerical noise gives, keeps |T| from falling monotonically
    bump = 1 + 0.3 * np.exp(-((np.log10(frequency) - np.log10(60e3)) / 0.02) ** 2)
    with pytest.raises(MeasureError, match="monotonically"):
        measure.phase_margin(frequency, loop * bump)


def test_phase_margin_refuses_second_crossing():
    frequency = np.logspace(0, 8, 4001)
    loop = two_pole_loop(frequency)
    # a resonance far above the crossover lifts |T| back over unity
    resonance = 1 + 1e5 * np.exp(-((np.log10(frequency) - 7) / 0.05) ** 2)
    with pytest.raises(MeasureError, match="2 times"):
        measure.phase_margin(frequency, loop * resonance)


def test_stability_worst_case_both_orders(tmp_path):
    frequency = np.logspace(0, 8, 2001)
    good, poor = two_pole_loop(frequency, second=1e6), two_pole_loop(frequency, second=1e5)
    expected_poor = measure.phase_margin(frequency, poor)[0]
    for rest, apart in ((good, poor), (poor, good)):
        for loop in ("dm", "cm"):
            write_loop(tmp_path / f"stability_{loop}_0", frequency, rest)
            write_loop(tmp_path / f"stability_{loop}_1", frequency, apart)
        figures = measure.stability(tmp_path)
        assert figures["pm_dm_deg"] == pytest.approx(expected_poor, abs=1e-9)
        assert figures["pm_cm_deg"] == pytest.approx(expected_poor, abs=1e-9)


def test_stability_missing_case(tmp_path):
    frequency = np.logspace(0, 8, 201)
    write_loop(tmp_path / "stability_dm_0", frequency, two_pole_loop(frequency))
    with pytest.raises(MeasureError, match="missing"):
        measure.stability(tmp_path)


def test_worst_both_orders():
    assert measure.worst([61.0, 58.0], "min") == 58.0
    assert measure.worst([58.0, 61.0], "min") == 58.0
    assert measure.worst([320.0, 410.0], "max") == 410.0
    assert measure.worst([410.0, 320.0], "max") == 410.0
    with pytest.raises(MeasureError):
        measure.worst([], "min")


# bench figures

def test_closed_loop_figures(tmp_path):
    corner, gain = 5000.0, 39.5
    time = np.linspace(0, 5.6e-3, 56001)
    vid = 1e-3 * np.sin(2 * np.pi * 100 * time) + 1e-3 * np.sin(2 * np.pi * 2000 * time)
    vod = np.zeros_like(time)
    for frequency in (100, 2000):
        response = gain / (1 + 1j * frequency / corner)
        vod += 1e-3 * abs(response) * np.sin(2 * np.pi * frequency * time + np.angle(response))
    write(tmp_path / "closed_loop.txt", time, vid, vod + 0.01 + square(time, 0.05), phase1(time))
    figures = measure.closed_loop(tmp_path)
    assert figures["gain_100hz"] == pytest.approx(gain / math.sqrt(1 + (100 / corner) ** 2), rel=1e-3)
    assert figures["bw_hz"] == pytest.approx(corner, rel=0.02)


def test_closed_loop_inverted(tmp_path):
    time = np.linspace(0, 5.6e-3, 20001)
    vid = 1e-3 * np.sin(2 * np.pi * 100 * time) + 1e-3 * np.sin(2 * np.pi * 2000 * time)
    write(tmp_path / "closed_loop.txt", time, vid, -40 * vid, phase1(time))
    with pytest.raises(MeasureError, match="inverted"):
        measure.closed_loop(tmp_path)


def test_mismatch_figures(tmp_path):
    time = np.linspace(0, 0.76e-3, 15201)
    vic = np.where(time < 0.465e-3, 0.9, 1.1)
    # ripple edges half a sample off the grid, so that the trapezoids see them evenly
    vod = 40 * 50e-6 + np.where(time < 0.465e-3, 0.0, 0.8e-3) + square(time - 0.025e-6, 0.02)
    write(tmp_path / "mismatch.txt", time, vod, vic, phase1(time))
    figures = measure.mismatch(tmp_path)
    assert figures["vos_uv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["cmrr_50hz_db"] == pytest.approx(20 * math.log10(40 * 0.2 / 0.8e-3), abs=0.01)


def test_mismatch_negative_offset_is_magnitude(tmp_path):
    time = np.linspace(0, 0.76e-3, 15201)
    vic = np.where(time < 0.46e-3, 0.9, 1.1)
    write(tmp_path / "mismatch.txt", time, -40 * 70e-6 + 0 * time, vic, phase1(time))
    assert measure.mismatch(tmp_path)["vos_uv"] == pytest.approx(70.0, rel=1e-3)


def test_mismatch_chopper_stopped(tmp_path):
    time = np.linspace(0, 0.76e-3, 15201)
    vic = np.where(time < 0.46e-3, 0.9, 1.1)
    write(tmp_path / "mismatch.txt", time, 0 * time, vic, phase1(time, stop_at=0.6e-3))
    with pytest.raises(MeasureError, match="phase 1 rose"):
        measure.mismatch(tmp_path)


def test_chopping_counts_both_ways():
    time = np.linspace(0, 1e-3, 100001)
    measure.chopping(time, phase1(time), 0.2e-3, 0.8e-3)
    # a doubled clock is refused as well as a stopped one
    fast = np.where((time % (PERIOD / 2)) < PERIOD / 4, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.chopping(time, fast, 0.2e-3, 0.8e-3)


def test_mismatch_without_step(tmp_path):
    time = np.linspace(0, 0.76e-3, 15201)
    write(tmp_path / "mismatch.txt", time, 0 * time, 0.9 + 0 * time, phase1(time))
    with pytest.raises(MeasureError, match="common-mode step"):
        measure.mismatch(tmp_path)


TICK = 30.5176e-6


def macro_logic(time, enable=20e-6, ready_tick=15, disable=None):
    """en, clk_ref and ready of a whole-macro run: ready rises 5 ns after the given clk_ref tick."""
    clock = np.where(((time - 7e-6) % TICK < TICK / 2) & (time >= 7e-6), 1.8, 0.0)
    first = 7e-6 + TICK * math.ceil((enable - 7e-6) / TICK)
    raised = first + (ready_tick - 1) * TICK + 5e-9
    en = np.where(time < enable, 0.0, 1.8)
    ready = np.where(time < raised, 0.0, 1.8)
    if disable is not None:
        en = np.where(time < disable, en, 0.0)
        ready = np.where(time < disable, ready, 0.0)
    return en, clock, ready


def test_ready_tick_counts_edges():
    time = np.linspace(0, 0.6e-3, 600001)
    for tick in (15, 14, 3):
        en, clock, ready = macro_logic(time, ready_tick=tick)
        assert measure.ready_tick(time, en, clock, ready, 1.8) == tick


def test_ready_tick_enable_just_after_an_edge():
    # en 1 us after a clk_ref edge: that edge is not counted
    time = np.linspace(0, 0.6e-3, 600001)
    en, clock, ready = macro_logic(time, enable=7e-6 + TICK + 1e-6)
    assert measure.ready_tick(time, en, clock, ready, 1.8) == 15


def test_ready_tick_never_raised():
    time = np.linspace(0, 0.6e-3, 60001)
    en, clock, _ = macro_logic(time)
    with pytest.raises(MeasureError, match="no rising"):
        measure.ready_tick(time, en, clock, 0 * time, 1.8)


def test_wakeup_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    start, release, tau = 20e-6, 100e-6, 40e-6
    time = np.linspace(0, 0.8e-3, 160001)
    en = np.where(time < start, 0.0, 1.8)
    vod = np.where(time < release, 0.0, 0.4 * (1 - np.exp(-(time - release) / tau)))
    _, clock, ready = macro_logic(time, enable=start)
    write(tmp_path / "wakeup.txt", time, en, clock, ready, vod + square(time, 0.03))
    figures = measure.wakeup(tmp_path)
    assert figures["ready_tick"] == 15
    assert figures["vout_final_mv"] == pytest.approx(400, abs=0.01)
    # trailing one-period mean lags the settled exponential by about half a period
    expected = release - start + tau * math.log(0.4 / 4e-3) + PERIOD / 2
    assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=2.0)


def test_function_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 1.2e-3, 24001)
    en, clock, ready = macro_logic(time)
    vid = np.where(time < measure.REVERSAL, 10e-3, -10e-3)
    write(tmp_path / "function.txt", time, en, clock, ready, vid, 39.6 * vid + 0.002 + square(time, 0.02))
    figures = measure.function(tmp_path)
    assert figures["gain_vv"] == pytest.approx(39.6, rel=1e-4)
    assert figures["t_ready_us"] == pytest.approx((7 + 15 * 30.5176) + 0.005, abs=0.1)
    assert figures["ready_tick"] == 15


def settling_record(level, start_level, tau, stop=0.2e-3, ripple=0.02):
    """A one-pole settling from start_level to level with a chopper-rate ripple."""
    time = np.linspace(0, stop, int(round(stop / 25e-9)) + 1)
    value = level + (start_level - level) * np.exp(-time / tau)
    return time, value + ripple * np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("level, tau", [(-0.4, 30e-6), (0.4, 45e-6), (-0.396, 60e-6)])
def test_settled_level_fits_unsettled_end(level, tau):
    time, value = settling_record(level, -level, tau)
    # the last periods alone still lag the level
    assert abs(measure.mean_over(time, value, time[-1] - 5 * PERIOD, time[-1]) - level) > 1e-3
    fitted, fitted_tau = measure.settled_level(time, value, 2 * PERIOD, 0.2e-3)
    assert fitted == pytest.approx(level, abs=2e-6)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)


def test_settled_level_flat():
    time, value = settling_record(0.3, 0.3, 30e-6)
    assert measure.settled_level(time, value, 0.0, 0.2e-3) == pytest.approx((0.3, 0.0), abs=1e-9)


def test_settled_level_too_slow():
    time, value = settling_record(0.4, -0.4, 2e-3)
    with pytest.raises(MeasureError, match="no settling fits"):
        measure.settled_level(time, value, 0.0, 0.2e-3)


def test_settled_level_two_slopes():
    time, value = settling_record(0.4, -0.4, 20e-6)
    value = value + 0.05 * np.sin(2 * np.pi * time / 0.12e-3)
    with pytest.raises(MeasureError, match="depart from one settling"):
        measure.settled_level(time, value, 0.0, 0.2e-3)


def test_settled_level_too_few_periods():
    time, value = settling_record(0.4, -0.4, 20e-6)
    with pytest.raises(MeasureError, match="too few"):
        measure.settled_level(time, value, 0.0, 4 * PERIOD)


def test_function_reads_settled_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.8e-3, 32001)
    en, clock, ready = macro_logic(time)
    vid = np.where(time < measure.REVERSAL, 10e-3, -10e-3)
    tau = 30e-6
    after = time >= measure.REVERSAL
    vod = np.where(after, -0.4 + 0.8 * np.exp(-(time - measure.REVERSAL) / tau), 0.4)
    write(tmp_path / "function.txt", time, en, clock, ready, vid, vod + square(time, 0.02))
    figures = measure.function(tmp_path)
    # the last five periods alone would read about 39.79
    assert figures["gain_vv"] == pytest.approx(40.0, rel=1e-4)
    assert figures["tau_reversal_us"] == pytest.approx(30, rel=1e-2)


def test_function_ready_late(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 1.2e-3, 2401)
    en, clock, ready = macro_logic(time, ready_tick=20)
    vid = np.where(time < measure.REVERSAL, 10e-3, -10e-3)
    write(tmp_path / "function.txt", time, en, clock, ready, vid, 40 * vid)
    with pytest.raises(MeasureError, match="too late"):
        measure.function(tmp_path)


def test_power_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.5e-3, 50001)
    write(tmp_path / "power.txt", time, *macro_logic(time, ready_tick=14), -15e-6 + square(time, 2e-6))
    figures = measure.power(tmp_path)
    assert figures["p_active_uw"] == pytest.approx(27.0, rel=1e-4)
    assert figures["ready_tick"] == 14


def test_power_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time = np.linspace(0, 0.6e-3, 6001)
    write(tmp_path / "power.txt", time, *macro_logic(time), 0 * time)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        measure.power(tmp_path)


def test_wakeup_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time = np.linspace(0, 0.6e-3, 6001)
    write(tmp_path / "wakeup.txt", time, *macro_logic(time), 0 * time)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        measure.wakeup(tmp_path)


def powerdown_current(time, disable):
    """15 uA awake, then a decay to 120 nA with 50 nA of chopper-rate ripple."""
    return np.where(time < disable, 15e-6, 120e-9 + 15e-6 * np.exp(-(time - disable) / 5e-6)) + square(time, 50e-9)


def test_powerdown_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.56e-3, 56001)
    en, clock, _ = macro_logic(time, disable=0.35e-3)
    write(tmp_path / "powerdown.txt", time, en, clock, 0 * time, powerdown_current(time, 0.35e-3))
    figures = measure.powerdown(tmp_path)
    assert figures["i_pd_na"] == pytest.approx(120, rel=1e-3)
    assert figures["t_awake_us"] == pytest.approx(330, abs=0.1)


def test_powerdown_ready_left_high(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.56e-3, 56001)
    en, clock, _ = macro_logic(time, disable=0.35e-3)
    write(tmp_path / "powerdown.txt", time, en, clock, 0 * time + 1.8, powerdown_current(time, 0.35e-3))
    with pytest.raises(MeasureError, match="ready is still high"):
        measure.powerdown(tmp_path)


def test_powerdown_record_too_short(tmp_path, monkeypatch):
    # the bench's own timing less 10 us: en falls 190 us before the end
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.54e-3, 54001)
    en, clock, _ = macro_logic(time, disable=0.35e-3)
    write(tmp_path / "powerdown.txt", time, en, clock, 0 * time, powerdown_current(time, 0.35e-3))
    with pytest.raises(MeasureError, match="too soon"):
        measure.powerdown(tmp_path)


def test_powerdown_en_never_falls(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 0.55e-3, 55001)
    write(tmp_path / "powerdown.txt", time, *macro_logic(time), 15e-6 + 0 * time)
    with pytest.raises(MeasureError, match="falling"):
        measure.powerdown(tmp_path)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "power"]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_unknown_bench():
    assert measure.main(["measure.py", "nothing"]) == 2


# en pulses

def pulse_record(path, cleared_by, partial_at=None, restart=15e-6, stop=60e-6):
    """An en_pulse record: awake at 15 us, en-low pulses of 1 ns at 20 us and 10 ns at 40 us.

    Pulses whose start is in cleared_by clear every register, and the macro is awake again
    restart later. The pulse at partial_at clears ready alone, for 1 us.
    """
    pulses = [(20e-6, 1e-9), (40e-6, 10e-9)]
    fine = [start + np.linspace(-1e-9, width + 20e-9, 2001) for start, width in pulses]
    time = np.unique(np.concatenate([np.linspace(0, stop, int(stop / 1e-8) + 1)] + fine))
    en = np.where(time > 1e-6, 1.8, 0.0)
    bias_en = en.copy()
    awake = time > 15e-6
    for start, width in pulses:
        en = np.where((time > start) & (time < start + width), 0.0, en)
        if start in cleared_by:
            bias_en = np.where((time > start) & (time < start + width + 8e-9), 0.0, bias_en)
            awake &= ~((time > start) & (time < start + restart))
    high = np.where(awake, 1.8, 0.0)
    ready = high.copy()
    if partial_at is not None:
        ready = np.where((time > partial_at) & (time < partial_at + 1e-6), 0.0, ready)
    write(path, time, en, bias_en, high, 1.8 - high, ready, high)


def test_en_pulse_all_or_none(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pulse_record(tmp_path / "en_pulse.txt", cleared_by=[40e-6])
    figures = measure.en_pulse(tmp_path)
    assert figures["partial_clears"] == 0
    assert figures["pulses"] == 2
    assert figures["narrowest_clear_ns"] == pytest.approx(10, abs=0.1)
    assert figures["widest_ignored_ns"] == pytest.approx(1, abs=0.1)


def test_en_pulse_partial(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pulse_record(tmp_path / "en_pulse.txt", cleared_by=[40e-6], partial_at=20e-6)
    assert measure.en_pulse(tmp_path)["partial_clears"] == 1


def test_en_pulse_nothing_clears(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pulse_record(tmp_path / "en_pulse.txt", cleared_by=[])
    with pytest.raises(MeasureError, match="no pulse cleared"):
        measure.en_pulse(tmp_path)


def test_en_pulse_not_awake(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # the first pulse clears, and the second comes before the restart is done
    pulse_record(tmp_path / "en_pulse.txt", cleared_by=[20e-6, 40e-6], restart=25e-6)
    with pytest.raises(MeasureError, match="awake level"):
        measure.en_pulse(tmp_path)


def filter_record(path, outputs):
    """en with en-low pulses of 1, 10 and 20 ns at 1, 2 and 3 us; en_clean from outputs.

    outputs holds, for each pulse, None (no output) or (depth, width): en_clean falls to
    depth volts for width seconds, 8 ns after the pulse starts.
    """
    pulses = [(1e-6, 1e-9), (2e-6, 10e-9), (3e-6, 20e-9)]
    time = np.unique(np.concatenate([np.linspace(0, 3.5e-6, 35001)]
                                    + [start + np.linspace(0, 100e-9, 2001) for start, _ in pulses]))
    en = np.where(time > 0.1e-6, 1.8, 0.0)
    clean = en.copy()
    for (start, width), output in zip(pulses, outputs):
        en = np.where((time > start) & (time < start + width), 0.0, en)
        if output is not None:
            depth, length = output
            clean = np.where((time > start + 8e-9) & (time < start + 8e-9 + length), depth, clean)
    write(path, time, en, clean)


def test_en_filter_clean(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    filter_record(tmp_path / "en_filter.txt", [None, (0.0, 6e-9), (0.0, 15e-9)])
    figures = measure.en_filter(tmp_path)
    assert figures["runts"] == 0
    assert figures["shortest_output_ns"] == pytest.approx(6, abs=0.1)
    assert figures["narrowest_passed_ns"] == pytest.approx(10, abs=0.1)
    assert figures["widest_ignored_ns"] == pytest.approx(1, abs=0.1)


def test_en_filter_runts(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # a half-swing dip, then a full-swing pulse too short to clear every register
    filter_record(tmp_path / "en_filter.txt", [(0.9, 5e-9), (0.0, 1e-9), (0.0, 15e-9)])
    assert measure.en_filter(tmp_path)["runts"] == 2


def test_en_filter_nothing_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    filter_record(tmp_path / "en_filter.txt", [None, None, None])
    with pytest.raises(MeasureError, match="no pulse passed"):
        measure.en_filter(tmp_path)


def test_en_filter_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="missing"):
        measure.en_filter(tmp_path)


def test_en_pulse_window_stops_at_next_pulse(tmp_path, monkeypatch):
    # with a watch longer than the spacing, the second pulse's clear is not blamed on the first
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(measure, "PULSE_WATCH", 25e-6)
    pulse_record(tmp_path / "en_pulse.txt", cleared_by=[40e-6], stop=70e-6)
    figures = measure.en_pulse(tmp_path)
    assert figures["partial_clears"] == 0
    assert figures["widest_ignored_ns"] == pytest.approx(1, abs=0.1)


# summing nodes at ready, two macros woken together

def wake_record(path, low_mv, high_mv, ready_high_tick=15):
    """en, both ready lines, both summing-node offsets and both vcm_in lines. Each offset is low_mv or high_mv
    over the chopper period before its ready, 300 mV before that, -100 mV after ready, with chopper ripple."""
    time = np.linspace(0, 0.55e-3, 110001)
    en, _, ready_low = macro_logic(time)
    _, _, ready_high = macro_logic(time, ready_tick=ready_high_tick)
    columns = []
    for ready, level in ((ready_low, low_mv), (ready_high, high_mv)):
        raised = time[np.argmax(ready > 0.9)]
        offset = np.where(time < raised - PERIOD, 0.3, np.where(time < raised, level * 1e-3, -0.1))
        columns.append(offset + square(time, 0.01))
    write(path, time, en, ready_low, ready_high, *columns, 0.5 + 0 * time, 0.45 + 0 * time)


def test_wake_cm_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wake_record(tmp_path / "wake_cm.txt", 12.0, -7.0, ready_high_tick=14)
    figures = measure.wake_cm(tmp_path)
    assert figures["sum_low_mv"] == pytest.approx(12.0, abs=0.2)
    assert figures["sum_high_mv"] == pytest.approx(-7.0, abs=0.2)
    assert figures["vcm_in_low_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vcm_in_high_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["sum_worst_mv"] == pytest.approx(12.0, abs=0.2)


def test_wake_cm_worst_both_orders(tmp_path, monkeypatch):
    # the larger magnitude wins whichever macro has it, and a negative one counts by its size
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wake_record(tmp_path / "wake_cm.txt", 5.0, -15.0)
    assert measure.wake_cm(tmp_path)["sum_worst_mv"] == pytest.approx(15.0, abs=0.2)
    wake_record(tmp_path / "wake_cm.txt", -15.0, 5.0)
    assert measure.wake_cm(tmp_path)["sum_worst_mv"] == pytest.approx(15.0, abs=0.2)


def test_wake_cm_ready_never_raised(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wake_record(tmp_path / "wake_cm.txt", 1.0, 1.0, ready_high_tick=30)
    with pytest.raises(MeasureError, match="no rising"):
        measure.wake_cm(tmp_path)


def test_wake_cm_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="missing"):
        measure.wake_cm(tmp_path)


def test_wake_cm_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "wake_cm.txt").write_text(CASES.joinpath("wake_cm_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.wake_cm(tmp_path)

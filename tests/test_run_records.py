"""The short ECG-like record through the real-number model in Icarus, and the runner's input checks."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_records  # noqa: E402
from check_records import CheckError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = ROOT / "model" / "params_tt.txt"


def test_short_record_through_the_model(tmp_path):
    binary = run_records.compile_bench(tmp_path)
    run = run_records.run_record(binary, CASES / "ecg_short.csv", PARAMETERS, tmp_path)
    assert run["problems"] == []
    assert [burst["tick"] for burst in run["bursts"]] == [15, 15]
    assert [burst["acquisition_tick"] for burst in run["bursts"]] == [54, None]
    assert all(abs(burst["gain"] - 40) < 0.8 for burst in run["bursts"])
    assert all(burst["rows"] > 400 for burst in run["bursts"])


def test_missing_servo_parameters_stop_the_testbench(tmp_path):
    binary = run_records.compile_bench(tmp_path)
    with pytest.raises(CheckError, match="vvp failed"):
        run_records.play(binary, CASES / "ecg_short.csv", PARAMETERS, tmp_path / "short", CASES / "absent.txt")


def test_garbled_record_stops_the_testbench(tmp_path):
    lines = (CASES / "ecg_short.csv").read_text().splitlines()
    (tmp_path / "bad.csv").write_text("\n".join(lines[:-5] + ["1.0e"] + lines[-4:]) + "\n")
    binary = run_records.compile_bench(tmp_path)
    with pytest.raises(CheckError):
        run_records.play(binary, tmp_path / "bad.csv", PARAMETERS, tmp_path / "bad")


def test_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        run_records.read_parameters(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("vdd 1.8\noffset 1e-6\n")
    with pytest.raises(CheckError, match="vn_density"):
        run_records.read_parameters(tmp_path / "short.txt")
    (tmp_path / "bad.txt").write_text("vdd 1.8 V\noffset 1e-6\nvn_density 5e-8\n")
    with pytest.raises(CheckError, match="cannot read"):
        run_records.read_parameters(tmp_path / "bad.txt")


SERVO_LINE = ("halec_servo_model: coarse step 11.2500 mV, fine reach 22.5000 mV, window -7.4952 to 7.3201 mV, "
              "corner 0.4316 Hz")


def test_figures_come_from_the_model_log():
    parameters = {"vdd": 1.8, "offset": 2e-6, "vn_density": 50e-9}
    model = run_records.model_figures(parameters, "halec_model: gain 39.8089 V/V, bandwidth 5296.1 Hz, beta 0.02\n"
                                      + SERVO_LINE)
    assert (model.gain, model.bandwidth_hz, model.swing_v) == (39.8089, 5296.1, 1.8)
    assert model.coarse_step_v == pytest.approx(11.25e-3)
    # the narrower side of the window
    assert model.window_v == pytest.approx(7.3201e-3)
    with pytest.raises(CheckError, match="did not state"):
        run_records.model_figures(parameters, "halec_model: ready\n" + SERVO_LINE)
    with pytest.raises(CheckError, match="did not state"):
        run_records.model_figures(parameters, "halec_model: gain 39.8089 V/V, bandwidth 5296.1 Hz, beta 0.02")
    with pytest.raises(CheckError, match="cannot read"):
        run_records.model_figures(parameters, "halec_model: gain 39.8089 V/V, bandwidth 5296.1 Hz, beta 0.02\n"
                                  + SERVO_LINE.replace("11.2500", "11.2.500"))

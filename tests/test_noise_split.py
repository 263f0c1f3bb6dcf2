"""Known-answer tests of the 1 Hz noise estimate."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_split  # noqa: E402
from noise_split import NoiseError  # noqa: E402

PAIR = "onoise.m.xstage1.xminp.msky130_fd_pr__pfet_01v8_lvt"
SINK = "onoise.m.xstage1.xmsinka1t.msky130_fd_pr__nfet_01v8"
SOURCE = "onoise.m.xstage1.xmsrcp1.msky130_fd_pr__pfet_01v8"
CASCODE = "onoise.m.xstage1.xmncasp.msky130_fd_pr__nfet_01v8"


def run(frequency, gain, devices):
    """Vectors of one noise run: devices maps a name to (total, flicker) at the output."""
    vectors = {"frequency": frequency, "onoise_spectrum": gain * 1e-6, "inoise_spectrum": 1e-6}
    for name, (total, flicker) in devices.items():
        vectors[name] = total
        vectors[name + ".1overf"] = flicker
        vectors[name + ".id"] = math.sqrt(total ** 2 - flicker ** 2)
    return vectors


def write(path, vectors):
    path.write_text(" ".join(vectors) + "\n" + " ".join(f"{value:.12e}" for value in vectors.values()) + "\n")


def three_runs(cascode_low=(3e-7, 3e-7), cascode_high=(1.5e-7, 1.5e-7)):
    chopped = {PAIR: (4e-7, 1e-7), SINK: (3e-7, 0.0), SOURCE: (0.0, 0.0), CASCODE: (5e-5, 0.0)}
    low = {PAIR: (9e-3, 9e-3), SINK: (9e-3, 0.0), SOURCE: (9e-3, 0.0), CASCODE: cascode_low}
    high = {PAIR: (9e-3, 9e-3), SINK: (9e-3, 0.0), SOURCE: (9e-3, 0.0), CASCODE: cascode_high}
    return run(50e3, 10.0, chopped), run(5e3, 20.0, low), run(20e3, 20.0, high)


def test_chopped_at_50khz_and_cascode_carried_to_1hz():
    total, ahead, after, _ = noise_split.split(*three_runs())
    assert ahead == pytest.approx(5e-8)
    # flicker halves from 5 to 20 kHz, a slope of 1/2, so 1 Hz is sqrt(5000) times 5 kHz
    assert after == pytest.approx(3e-7 / 20 * math.sqrt(5000))
    assert total == pytest.approx(math.hypot(5e-8, 3e-7 / 20 * math.sqrt(5000)))


def test_thermal_part_is_not_carried_down():
    _, _, after, _ = noise_split.split(*three_runs((5e-7, 3e-7), (math.hypot(4e-7, 1.5e-7), 1.5e-7)))
    assert after == pytest.approx(math.hypot(4e-7 / 20, 3e-7 / 20 * math.sqrt(5000)))


def test_groups_are_not_swapped():
    # the cascode's 50 kHz value and the pair's low-frequency values are huge and must be ignored
    total, _, _, _ = noise_split.split(*three_runs())
    assert total < 2e-6


def test_largest_device_after_the_demodulator_named():
    _, _, _, after_devices = noise_split.split(*three_runs())
    assert list(after_devices) == ["xstage1.xmncasp"]


def test_files_round_trip(tmp_path):
    chop, low, high = three_runs()
    write(tmp_path / "c.txt", chop)
    assert noise_split.read_noise(tmp_path / "c.txt", 50e3)[PAIR] == pytest.approx(4e-7)


def test_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        noise_split.read_noise(tmp_path / "none.txt", 50e3)


def test_garbled_file(tmp_path):
    (tmp_path / "g.txt").write_text("frequency inoise_spectrum onoise_spectrum\n5e4 nonsense 1\n")
    with pytest.raises(NoiseError):
        noise_split.read_noise(tmp_path / "g.txt", 50e3)


def test_wrong_frequency(tmp_path):
    chop, _, _ = three_runs()
    write(tmp_path / "c.txt", chop)
    with pytest.raises(NoiseError, match="not 5000"):
        noise_split.read_noise(tmp_path / "c.txt", 5e3)


def test_missing_pair_fails():
    chop, low, high = three_runs()
    for vectors in (chop, low, high):
        for name in [name for name in vectors if name.startswith(PAIR)]:
            del vectors[name]
    with pytest.raises(NoiseError, match="xmin"):
        noise_split.split(chop, low, high)


def test_zero_gain_fails():
    chop, low, high = three_runs()
    chop["onoise_spectrum"] = 0.0
    with pytest.raises(NoiseError, match="gain"):
        noise_split.split(chop, low, high)


def test_vcm_in_bias_taken_at_50khz_and_main_bias_at_1hz():
    vcm_bias = "onoise.m.xbias_cm.xrepsnk.msky130_fd_pr__nfet_01v8"
    main_bias = "onoise.m.xbias.xm3.msky130_fd_pr__pfet_01v8"
    chop, low, high = three_runs()
    for vectors, value in ((chop, 2e-7), (low, 9e-3), (high, 9e-3)):
        vectors[vcm_bias] = value
        vectors[vcm_bias + ".1overf"] = 0.0
    for vectors, total, flicker in ((chop, 7e-3, 0.0), (low, 4e-7, 4e-7), (high, 2e-7, 2e-7)):
        vectors[main_bias] = total
        vectors[main_bias + ".1overf"] = flicker
    total, ahead, after, after_devices = noise_split.split(chop, low, high)
    assert ahead == pytest.approx(math.hypot(5e-8, 2e-8))
    assert set(after_devices) == {"xstage1.xmncasp", "xbias.xm3"}
    assert after_devices["xbias.xm3"] == pytest.approx(4e-7 / 20 * math.sqrt(5000))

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


def two_runs(cascode=(3e-7, 2.5e-7)):
    chopped = {PAIR: (4e-7, 1e-7), SINK: (3e-7, 0.0), SOURCE: (0.0, 0.0), CASCODE: (5e-5, 0.0)}
    target = {PAIR: (9e-3, 9e-3), SINK: (9e-3, 0.0), SOURCE: (9e-3, 0.0), CASCODE: cascode}
    return run(50e3, 10.0, chopped), run(1.0, 20.0, target)


def test_chopped_at_50khz_and_cascode_at_1hz():
    total, ahead, after, _ = noise_split.split(*two_runs())
    assert ahead == pytest.approx(5e-8)
    assert after == pytest.approx(3e-7 / 20)
    assert total == pytest.approx(math.hypot(5e-8, 1.5e-8))


def test_each_run_referred_by_its_own_gain():
    chop, target = two_runs()
    target["onoise_spectrum"] *= 2
    _, ahead, after, _ = noise_split.split(chop, target)
    assert ahead == pytest.approx(5e-8)
    assert after == pytest.approx(3e-7 / 40)


def test_groups_are_not_swapped():
    # the cascode's 50 kHz value and the pair's 1 Hz values are huge and must be ignored
    total, _, _, _ = noise_split.split(*two_runs())
    assert total < 1e-7


def test_largest_device_after_the_demodulator_named():
    _, _, _, after_devices = noise_split.split(*two_runs())
    assert list(after_devices) == ["xstage1.xmncasp"]


def test_runs_with_different_devices_fail():
    chop, target = two_runs()
    for name in [name for name in target if name.startswith(SOURCE)]:
        del target[name]
    with pytest.raises(NoiseError, match="different devices"):
        noise_split.split(chop, target)


def test_files_round_trip(tmp_path):
    chop, _ = two_runs()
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
    chop, _ = two_runs()
    write(tmp_path / "c.txt", chop)
    with pytest.raises(NoiseError, match="not 1"):
        noise_split.read_noise(tmp_path / "c.txt", 1.0)


def test_missing_pair_fails():
    chop, target = two_runs()
    for vectors in (chop, target):
        for name in [name for name in vectors if name.startswith(PAIR)]:
            del vectors[name]
    with pytest.raises(NoiseError, match="xmin"):
        noise_split.split(chop, target)


def test_zero_gain_fails():
    chop, target = two_runs()
    chop["onoise_spectrum"] = 0.0
    with pytest.raises(NoiseError, match="gain"):
        noise_split.split(chop, target)


def test_vcm_in_bias_taken_at_50khz_and_main_bias_at_1hz():
    vcm_bias = "onoise.m.xbias_cm.xrepsnk.msky130_fd_pr__nfet_01v8"
    vcm_load = "onoise.m.xcm_ncasbdt.msky130_fd_pr__nfet_01v8"
    main_bias = "onoise.m.xbias.xm3.msky130_fd_pr__pfet_01v8"
    chop, target = two_runs()
    for name in (vcm_bias, vcm_load):
        for vectors, value in ((chop, 2e-7), (target, 9e-3)):
            vectors[name] = value
            vectors[name + ".1overf"] = 0.0
    for vectors, total, flicker in ((chop, 7e-3, 0.0), (target, 4e-7, 4e-7)):
        vectors[main_bias] = total
        vectors[main_bias + ".1overf"] = flicker
    total, ahead, after, after_devices = noise_split.split(chop, target)
    assert ahead == pytest.approx(math.sqrt(5e-8 ** 2 + 2 * 2e-8 ** 2))
    assert set(after_devices) == {"xstage1.xmncasp", "xbias.xm3"}
    assert after_devices["xbias.xm3"] == pytest.approx(4e-7 / 20)


def add_resistor(vectors, name, thermal, flicker):
    vectors[name] = math.hypot(thermal, flicker)
    vectors[name + "_thermal"] = thermal
    vectors[name + "_1overf"] = flicker


def test_resistors_counted_in_their_groups():
    # electrodes ahead of the modulator at 50 kHz, the kit's two-element poly resistor after it at 1 Hz
    chop, target = two_runs()
    for vectors, electrode, body, head in ((chop, 3e-7, 9e-3, 9e-3), (target, 9e-3, 3e-7, 4e-7)):
        add_resistor(vectors, "onoise_relectrode_p", electrode, 0.0)
        add_resistor(vectors, "onoise_r.xbias.xrd1.x0.rbody", body, 0.0)
        add_resistor(vectors, "onoise_r.xbias.xrd1.x0.rhead", head, 0.0)
    total, ahead, after, after_devices = noise_split.split(chop, target)
    assert ahead == pytest.approx(math.hypot(5e-8, 3e-7 / 10))
    assert after_devices["xbias.xrd1"] == pytest.approx(5e-7 / 20)
    assert after == pytest.approx(math.hypot(3e-7, 5e-7) / 20)
    assert "relectrode_p" not in after_devices


def test_resistor_flicker_read():
    chop, target = two_runs()
    for vectors in (chop, target):
        add_resistor(vectors, "onoise_r.xcmfb.xravg1.x0.rbody", 3e-7, 4e-7)
    devices = noise_split.devices(target)
    assert devices["xcmfb.xravg1"] == pytest.approx((5e-7 / 20, 4e-7 / 20))


def test_resistor_without_thermal_part_fails():
    chop, target = two_runs()
    for vectors in (chop, target):
        vectors["onoise_relectrode_n"] = 1e-7
    with pytest.raises(NoiseError, match="thermal"):
        noise_split.split(chop, target)


def test_resistor_flicker_above_total_fails():
    chop, target = two_runs()
    for vectors in (chop, target):
        add_resistor(vectors, "onoise_relectrode_n", 1e-7, 0.0)
        vectors["onoise_relectrode_n_1overf"] = 2e-7
    with pytest.raises(NoiseError, match="flicker"):
        noise_split.split(chop, target)


def test_servo_dac_and_chopped_mirror_at_50khz():
    """A floating coarse unit's switch reads huge at 1 Hz in the static run, but its noise reaches the
    summing node at baseband, where the demodulator moves it to 50 kHz. The mirror of the integrator's
    OTA is chopped with the fine unit's phases, so its noise counts at 50 kHz too, while the OTA's pair
    and second stage keep their baseband noise."""
    dac = "onoise.m.xservo.xdac.xsph4.msky130_fd_pr__pfet_01v8"
    mirror = "onoise.m.xservo.xint.xmn2a.msky130_fd_pr__nfet_01v8"
    chopper = "onoise.m.xservo.xint.xcodan.msky130_fd_pr__nfet_01v8_lvt"
    pair = "onoise.m.xservo.xint.xmp1.msky130_fd_pr__pfet_01v8_lvt"
    second = "onoise.m.xservo.xint.xmcs.msky130_fd_pr__nfet_01v8"
    chop, target = two_runs()
    for name, at_chop, at_target in ((dac, 1e-7, 0.1), (mirror, 2e-7, 0.1), (chopper, 1e-7, 0.1),
                                     (pair, 0.1, 4e-7), (second, 0.1, 6e-7)):
        for vectors, value in ((chop, at_chop), (target, at_target)):
            vectors[name] = value
            vectors[name + ".1overf"] = value
    total, ahead, after, after_devices = noise_split.split(chop, target)
    assert ahead == pytest.approx(math.sqrt(5e-8 ** 2 + 1e-8 ** 2 + 2e-8 ** 2 + 1e-8 ** 2))
    assert set(after_devices) == {"xstage1.xmncasp", "xservo.xint.xmp1", "xservo.xint.xmcs"}
    assert after_devices["xservo.xint.xmp1"] == pytest.approx(4e-7 / 20)
    assert after_devices["xservo.xint.xmcs"] == pytest.approx(6e-7 / 20)

#!/usr/bin/env python3
"""Input noise at 1 Hz of the chopped HALEC core, an estimate from the static noise bench.

The chopper moves the noise of every device ahead of the demodulator (electrodes,
input pair, tail, NMOS sinks, PMOS sources, what sits on the summing nodes, the bias block
that the bench gives vcm_in alone, and the DC servo's charge DAC) to 50 kHz, and so does the
servo integrator's own chopper for the mirror of its OTA. Those devices are taken from the
bench's 50 kHz run. Every device after the demodulator, resistors included, keeps its baseband noise and
is taken from the bench's own run at 1 Hz, in which the DC-path resistors no longer
shunt the summing nodes. Every density is referred to the input by the bench's gain
at its own frequency.
"""
import math
import os
import re
import sys
from pathlib import Path

CHOP = 50e3
TARGET = 1.0

# instance paths whose noise a chopper moves to 50 kHz
CHOPPED = [
    r"xstage1\.xmin[pn]$",
    r"xstage1\.xmtail",
    r"xstage1\.xmsink",
    r"xstage1\.xmsrc",
    r"xpseudo\.",
    r"xbias_cm\.",
    r"xcm_",
    r"relectrode_",
    r"xservo\.xdac\.",
    r"xservo\.xint\.x(mn[12][a-d]|co)",
]
REQUIRED = [r"xstage1\.xmin[pn]$", r"xstage1\.xmsink", r"xstage1\.xmsrc", r"xstage1\.xmncas"]


class NoiseError(Exception):
    pass


def read_noise(path, frequency):
    """Vectors of one wrdata file written with wr_vecnames and wr_singlescale at one frequency."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise NoiseError(f"{path}: expected a header and one row of equal length")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    vectors = dict(zip(lines[0], values))
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no {name}")
    if not math.isclose(vectors["frequency"], frequency, rel_tol=1e-6):
        raise NoiseError(f"{path}: taken at {vectors['frequency']} Hz, not {frequency} Hz")
    return vectors


def device_vectors(vectors):
    """Each device's total and flicker vector names, by instance path.

    ngspice names a MOSFET's contribution onoise.m.PATH.MODEL, with its parts after
    a dot, and a resistor's onoise_r.PATH (onoise_rNAME at the top level), with its
    parts after an underscore. A resistor of the kit is a subcircuit of two elements,
    so its elements are summed into the instance that the netlist names."""
    found = {}
    mosfets = {name for name in vectors if name.startswith("onoise.")}
    for name in mosfets:
        if name.rsplit(".", 1)[0] in mosfets:
            continue
        path = re.sub(r"^onoise\.[a-z]+\.", "", name)
        path = re.sub(r"\.msky130_fd_pr__\w+$", "", path)
        found.setdefault(path, []).append((name, name + ".1overf"))
    for name in vectors:
        if not name.startswith("onoise_r") or name.endswith(("_1overf", "_thermal")):
            continue
        if name.startswith("onoise_r."):
            path = name[len("onoise_r."):]
            path = re.sub(r"(\.x\d+)?\.r[a-z0-9_]+$", "", path)
        else:
            path = name[len("onoise_"):]
        if name + "_thermal" not in vectors:
            raise NoiseError(f"{name}: no thermal part")
        found.setdefault(path, []).append((name, name + "_1overf"))
    return found


def devices(vectors):
    """Input-referred density of each device (V/rtHz): total and flicker part, by instance path."""
    scale = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not scale > 0 or math.isinf(scale):
        raise NoiseError(f"gain from the input to the output is {scale}")
    out = {}
    for path, parts in device_vectors(vectors).items():
        total = flicker = 0.0
        for name, flicker_name in parts:
            part = vectors.get(flicker_name, 0.0)
            if not 0 <= part <= vectors[name] * (1 + 1e-9):
                raise NoiseError(f"{path}: flicker part {part} against a total of {vectors[name]}")
            total += vectors[name] ** 2
            flicker += part ** 2
        out[path] = (math.sqrt(total) / scale, math.sqrt(flicker) / scale)
    return out


def chopped(path):
    return any(re.match(pattern, path) for pattern in CHOPPED)


def split(at_chop, at_target):
    """Input-referred densities (V/rtHz): the estimate, the chopped group, the group after the demodulator,
    and the devices after the demodulator at 1 Hz."""
    chop, target = devices(at_chop), devices(at_target)
    if not chop or set(chop) != set(target):
        raise NoiseError("the noise runs list different devices")
    for pattern in REQUIRED:
        if not any(re.match(pattern, path) for path in chop):
            raise NoiseError(f"no device matches {pattern}")
    ahead = math.sqrt(sum(chop[path][0] ** 2 for path in chop if chopped(path)))
    after_devices = {path: target[path][0] for path in target if not chopped(path)}
    after = math.sqrt(sum(value ** 2 for value in after_devices.values()))
    return math.hypot(ahead, after), ahead, after, after_devices


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        total, ahead, after, after_devices = split(read_noise(folder / "noise_50khz.txt", CHOP),
                                                   read_noise(folder / "noise_1hz.txt", TARGET))
    except NoiseError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(f"devices ahead of the demodulator at 50 kHz: {ahead * 1e9:.2f} nV/rtHz")
    print(f"devices after the demodulator at 1 Hz: {after * 1e9:.2f} nV/rtHz")
    for path, value in sorted(after_devices.items(), key=lambda item: -item[1])[:6]:
        print(f"  {path}: {value * 1e9:.2f} nV/rtHz at 1 Hz")
    print(f"vn_1hz = {total * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

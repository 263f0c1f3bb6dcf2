#!/usr/bin/env python3
"""Input noise at 1 Hz of the chopped HALEC core, estimated from the static noise bench.

The chopper moves the noise of every device ahead of the demodulator (input pair,
NMOS sinks, PMOS sources, and whatever sits on the summing nodes) to 50 kHz, so
those devices are taken at 50 kHz. Every device after the demodulator keeps its
baseband noise and is taken at 1 Hz. Both come from ngspice's per-device output
noise, referred to the input by the bench's own gain at each frequency.
"""
import math
import os
import re
import sys
from pathlib import Path

# instance paths ahead of the demodulator: pair, tail, sinks and their diode,
# PMOS sources, and the summing-node pseudo-resistors and reset switches
CHOPPED = [
    r"xstage1\.xmin[pn]$",
    r"xstage1\.xmtail",
    r"xstage1\.xmsink",
    r"xstage1\.xmsrc",
    r"xpseudo\.",
]
REQUIRED = [r"xstage1\.xmin[pn]$", r"xstage1\.xmsink", r"xstage1\.xmsrc"]


class NoiseError(Exception):
    pass


def read_noise(path):
    """Vectors of one wrdata file written with wr_vecnames and wr_singlescale, one frequency."""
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
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no {name}")
    return vectors


def devices(vectors):
    """Output noise density of each device, by instance path, without its components."""
    names = {name for name in vectors if name.startswith("onoise.") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parent = name.rsplit(".", 1)[0]
        if parent in names:
            continue
        path = re.sub(r"^onoise\.[a-z]+\.", "", name)
        path = re.sub(r"\.msky130_fd_pr__\w+$", "", path)
        totals[path] = vectors[name]
    return totals


def gain(vectors):
    value = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not value > 0 or math.isinf(value):
        raise NoiseError(f"gain from the input to the output is {value}")
    return value


def chopped(path):
    return any(re.match(pattern, path) for pattern in CHOPPED)


def split(at_chop, at_one_hz):
    """Input-referred densities (V/rtHz): the estimate, and the two groups."""
    high, low = devices(at_chop), devices(at_one_hz)
    if not high or set(high) != set(low):
        raise NoiseError("the two noise runs list different devices")
    for pattern in REQUIRED:
        if not any(re.match(pattern, path) for path in high):
            raise NoiseError(f"no device matches {pattern}")
    high_gain, low_gain = gain(at_chop), gain(at_one_hz)
    ahead = sum((high[path] / high_gain) ** 2 for path in high if chopped(path))
    after = sum((low[path] / low_gain) ** 2 for path in low if not chopped(path))
    return math.sqrt(ahead + after), math.sqrt(ahead), math.sqrt(after)


def largest(vectors, count=6):
    """The largest input-referred contributors after the demodulator, in V/rtHz."""
    scale = gain(vectors)
    ranked = sorted(((path, value) for path, value in devices(vectors).items() if not chopped(path)),
                    key=lambda item: -item[1])
    return [(path, value / scale) for path, value in ranked[:count]]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        at_chop, at_one_hz = read_noise(folder / "noise_50khz.txt"), read_noise(folder / "noise_1hz.txt")
        total, ahead, after = split(at_chop, at_one_hz)
    except NoiseError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    print(f"devices ahead of the demodulator at 50 kHz: {ahead * 1e9:.2f} nV/rtHz")
    print(f"devices after the demodulator at 1 Hz: {after * 1e9:.2f} nV/rtHz")
    for path, value in largest(at_one_hz):
        print(f"  {path}: {value * 1e9:.2f} nV/rtHz at 1 Hz")
    print(f"vn_1hz = {total * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

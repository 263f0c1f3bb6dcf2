#!/usr/bin/env python3
"""Closed-loop gain and input noise density of the static core against frequency, from a static_sweep run."""
import argparse
import sys
import textwrap
from pathlib import Path

import numpy


class SweepError(Exception):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["frequency"] or any(name not in header for name in names):
        raise SweepError(f"{path}: header {header} lacks frequency or {names}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise SweepError(f"{path}: too few rows or ragged columns")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: frequency does not rise")
    return {name: table[:, header.index(name)] for name in ["frequency"] + names}


def corner_frequency(frequency, gain_db, reference_hz=100.0):
    """-3 dB frequency below the reference's gain, interpolated on a log axis."""
    reference = numpy.interp(numpy.log10(reference_hz), numpy.log10(frequency), gain_db)
    above = numpy.nonzero((frequency > reference_hz) & (gain_db < reference - 3.0))[0]
    if not above.size:
        raise SweepError("the gain never falls 3 dB below its value at 100 Hz")
    index = above[0]
    span = numpy.log10(frequency[index - 1:index + 1])
    fraction = (reference - 3.0 - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return 10 ** (reference / 20), 10 ** (span[0] + fraction * (span[1] - span[0]))


def noise_at(frequency, density, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise SweepError(f"{at_hz} Hz lies outside the sweep")
    return 10 ** numpy.interp(numpy.log10(at_hz), numpy.log10(frequency), numpy.log10(density))


def plot(run, gain_png, noise_png, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gain = read_columns(run / "static_gain.txt", ["gain_db"])
    noise = read_columns(run / "static_noise.txt", ["vn_nv"])
    gain_100hz, bandwidth = corner_frequency(gain["frequency"], gain["gain_db"])
    floor = noise_at(noise["frequency"], noise["vn_nv"], 50e3)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(gain["frequency"], gain["gain_db"], color="C0")
    axis.axhline(20 * numpy.log10(40), color="0.6", linestyle="--", linewidth=0.8)
    axis.axvline(bandwidth, color="C3", linestyle=":", linewidth=0.8)
    axis.annotate(f"{gain_100hz:.2f} V/V at 100 Hz, -3 dB at {bandwidth / 1e3:.2f} kHz",
                  (0.03, 0.08), xycoords="axes fraction", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn over inp - inn (dB)")
    axis.set_ylim(0, 40)
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Closed-loop gain, switches held static\n" + textwrap.fill(caption, 100), fontsize=8)
    figure.tight_layout()
    figure.savefig(gain_png, dpi=100)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(noise["frequency"], noise["vn_nv"], color="C0")
    axis.axhline(60, color="C3", linestyle="--", linewidth=0.8)
    axis.plot([50e3], [floor], "o", color="C1")
    axis.annotate(f"{floor:.1f} nV/rtHz at 50 kHz, the chopped floor's estimate", (50e3, floor),
                  xytext=(-250, 25), textcoords="offset points", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise density (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Input-referred noise, .noise estimate with the switches held static\n" + textwrap.fill(caption, 100), fontsize=8)
    figure.tight_layout()
    figure.savefig(noise_png, dpi=100)
    return gain_100hz, bandwidth, floor


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the bench's run folder, holding static_gain.txt and static_noise.txt")
    parser.add_argument("gain_png", type=Path)
    parser.add_argument("noise_png", type=Path)
    parser.add_argument("--caption", required=True, help="the run and what it simulated")
    args = parser.parse_args(argv)
    try:
        gain_100hz, bandwidth, floor = plot(args.run, args.gain_png, args.noise_png, args.caption)
    except SweepError as error:
        print(f"plot_static: {error}", file=sys.stderr)
        return 1
    print(f"gain_100hz = {gain_100hz:.4g}\nbw_hz = {bandwidth:.4g}\nvn_50khz = {floor:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

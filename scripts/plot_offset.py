#!/usr/bin/env python3
"""Histogram of the input offset over the seeds of a mismatch run."""
import argparse
import math
import sys
import textwrap
from pathlib import Path

from offset_table import LIMIT_UV, TableError, read_samples


def offsets(folder):
    return sorted(abs(figures["vos_uv"]) for figures in read_samples(folder).values())


def plot(values, png, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    mean = sum(values) / len(values)
    spread = math.sqrt(sum(value ** 2 for value in values) / len(values))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    worst = max(values)
    bins = max(8, min(30, len(values) // 3))
    axis.hist(values, bins=bins, range=(0, 1.05 * worst), color="C0", edgecolor="white")
    axis.annotate(f"{len(values)} seeds, mean {mean:.2f} uV, RMS {spread:.2f} uV, worst {worst:.2f} uV\n"
                  f"4 x RMS {4 * spread:.1f} uV against the limit of {LIMIT_UV:.0f} uV", (0.38, 0.85),
                  xycoords="axes fraction", fontsize=8)
    axis.set_xlabel("input offset magnitude, mean over whole chopper periods (uV)")
    axis.set_ylabel("seeds")
    axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.set_title("Input offset over mismatch seeds, tt\n" + textwrap.fill(caption, 100), fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    return mean, spread, worst


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the mismatch bench's run folder, holding tt_sample_N")
    parser.add_argument("png", type=Path)
    parser.add_argument("--caption", required=True, help="the run and what it simulated")
    args = parser.parse_args(argv)
    try:
        values = offsets(args.folder)
        mean, spread, worst = plot(values, args.png, args.caption)
    except TableError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1
    print(f"seeds = {len(values)}\nmean_uv = {mean:.3g}\nrms_uv = {spread:.3g}\nworst_uv = {worst:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Plot of the function bench: differential output, its chopper-period mean, and ready."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the bench's run folder, holding function.txt")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = measure.read_wrdata(args.run / "function.txt", measure.MACRO_LOGIC + ["vid", "vod"])
    time_us = wave["time"] * 1e6
    grid, mean = measure.trailing_mean(wave["time"], wave["vod"])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    upper.plot(time_us, wave["vod"] * 1e3, color="0.75", linewidth=0.5, label="outp - outn")
    upper.plot(grid * 1e6, mean * 1e3, color="C0", label="mean over one chopper period")
    upper.plot(time_us, 40 * wave["vid"] * 1e3, color="C3", linestyle="--", linewidth=0.8, label="40 x electrode voltage")
    upper.set_ylabel("mV")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(time_us, wave["ready"], color="C2")
    lower.set_ylabel("ready (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.suptitle("HALEC waking from power-down at tt, every block extracted", fontsize=10)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()

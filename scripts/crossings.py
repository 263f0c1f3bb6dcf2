#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossing corners (X1 to X6, and X7 to X14 for the benches that need the
skewed corners) and writes the figures and verdicts to a table."""
import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name, process, vdd, temp, passives
CROSSINGS = [
    ("X1", "ff", 1.62, 85, "low"),
    ("X2", "ss", 1.62, 85, "high"),
    ("X3", "ff", 1.98, -40, "low"),
    ("X4", "ss", 1.62, -40, "low"),
    ("X5", "ff", 1.98, 85, "high"),
    ("X6", "ff", 1.62, 85, "high"),
    ("X7", "sf", 1.62, 85, "low"),
    ("X8", "sf", 1.62, 85, "high"),
    ("X9", "sf", 1.62, -40, "low"),
    ("X10", "sf", 1.62, -40, "high"),
    ("X11", "fs", 1.62, 85, "low"),
    ("X12", "fs", 1.62, 85, "high"),
    ("X13", "fs", 1.62, -40, "low"),
    ("X14", "fs", 1.62, -40, "high"),
]
PLAIN_CROSSINGS = ["X1", "X2", "X3", "X4", "X5", "X6"]

# the shortest bench of each block
BENCHES = {
    "startup": "halec_bias",
    "clkgen": "halec_clkgen",
    "seq_cells": "halec_seq",
    "en_filter": "halec_deglitch",
    "switches": "halec_chop_in, halec_chop_fb",
    "headroom": "halec_stage1, halec_stage2, halec_cmfb with halec_bias",
    "stability": "halec_stage1, halec_stage2, halec_cmfb",
    "noise": "the OTA and its input network",
    "sumbal": "halec_pseudores",
    "wake_cm": "halec, summing nodes at the reset's release",
}

# benches that also run at the skewed crossings X7 to X14, where the tail's and the summing nodes' room is thinnest
SKEWED_BENCHES = {"headroom", "wake_cm"}


def bench_crossings(bench):
    if bench in SKEWED_BENCHES:
        return [name for name, *_ in CROSSINGS]
    return PLAIN_CROSSINGS

ROW_KEYS_DROPPED = ("corners", "at", "reason", "samples")

# benches that read transistors' operating points, which signoff reaches only in a schematic
SCHEMATIC_BENCHES = {"headroom"}


class CrossingError(Exception):
    """A configuration or a run that gives no table."""


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table_text(name, table):
    lines = [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def array_text(name, items):
    return "\n".join(table_text(f"[{name}]", item) for item in items)


def crossing_config(config_path, limits_path, extra_paths=(), schematic=False):
    """The project's configuration with the crossing corners in place of the locked ones.

    Benches and rows of the extra configurations join it. The drawn cells keep their
    extraction unless schematic is set, for the benches in SCHEMATIC_BENCHES. Rows
    keep their limits but lose the keys that name corners, conditions or samples.
    """
    limits = tomllib.loads(limits_path.read_text())
    config = tomllib.loads(config_path.read_text())
    config.pop("include", None)
    for path in extra_paths:
        extra = tomllib.loads(path.read_text())
        for key in ("bench", "spec"):
            config[key] = config.get(key, []) + extra.get(key, [])
    cells = config.get("cell", [])
    if schematic:
        cells = [{k: v for k, v in cell.items() if k not in ("layout", "extracted")} for cell in cells]
    config["cell"] = [cell for cell in cells if len(cell) > 1]
    parts = [f'kind = {toml_value(limits["kind"])}\nkit = {toml_value(limits["kit"])}\n']
    for key in ("models", "library", "spice", "vars"):
        if key in config:
            parts.append(table_text(key, config[key]))
        elif key in limits:
            parts.append(table_text(key, limits[key]))
    corners = [{"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives}
               for name, process, vdd, temp, passives in CROSSINGS]
    parts.append(array_text("corner", corners))
    for key in ("cell", "bench"):
        if key in config:
            parts.append(array_text(key, config[key]))
    rows = [{k: v for k, v in row.items() if k not in ROW_KEYS_DROPPED}
            for row in limits.get("spec", []) + config.get("spec", [])]
    parts.append(array_text("spec", rows))
    return "\n".join(parts)


def parse_table(text):
    """Rows of a signoff spec/table.md: (row, limit, value, unit, status)."""
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
            continue
        rows.append((cells[0], cells[1], cells[2], cells[3], cells[7]))
    if not rows:
        raise CrossingError("the table holds no row")
    return rows


def run_crossing(config, bench, crossing, folder):
    """One bench at one crossing, in a run folder of its own; returns the rows of its table."""
    out = folder / f"{bench}_{crossing}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = out / "spec" / "table.md"
    try:
        if done.returncode != 0 or not table.exists():
            raise CrossingError(f"signoff sim exited {done.returncode}")
        return parse_table(table.read_text())
    except CrossingError as error:
        tail = " ".join(done.stdout.strip().splitlines()[-2:] + done.stderr.strip().splitlines()[-2:])
        return [("(bench)", "", "", "", f"failed: {error}; {tail[:200]}")]


def run_all(configs, benches, folder, jobs):
    """Every bench at each of its crossings, jobs runs at a time; returns (bench, [(crossing, rows)]) in order."""
    work = [(bench, crossing) for bench in benches for crossing in bench_crossings(bench)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda item: run_crossing(configs[item[0] in SCHEMATIC_BENCHES], item[0], item[1],
                                                       folder), work))
    results = {bench: [] for bench in benches}
    for (bench, crossing), found in zip(work, rows):
        results[bench].append((crossing, found))
    return list(results.items())


def markdown(results, commit):
    lines = [
        "# Crossing runs",
        "",
        f"Generated by scripts/crossings.py (`make crossings`) from the tree at commit {commit}. "
        "Every figure is a simulation by `signoff sim` at each crossing corner, with every drawn block taken from "
        "its extracted layout and the blocks joined by their schematics. X7 to X14, the skewed process corners at "
        "the low supply, are run by the benches whose margins they set (headroom and wake_cm). The headroom bench reads "
        "transistors' operating points, which signoff reaches only in a schematic, so it runs on the schematic "
        "alone. The limits are those of the rows that each bench's figures feed.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives} |" for name, process, vdd, temp, passives in CROSSINGS]
    lines += ["", "| Bench | Block | Crossing | Row | Limit | Value | Unit | Status |", "|---|---|---|---|---|---|---|---|"]
    misses = 0
    for bench, per_crossing in results:
        for crossing, rows in per_crossing:
            for row, limit, value, unit, status in rows:
                misses += not status.startswith("met")
                lines.append(f"| {bench} | {BENCHES[bench]} | {crossing} | {row} | {limit} | {value} | {unit} | {status} |")
    lines += ["", f"{misses} of the entries above are not met." if misses else "Every entry above is met.", ""]
    return "\n".join(lines), misses


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/halec.toml")
    parser.add_argument("--limits", default="signoff/halec.limits.toml")
    parser.add_argument("--extra", action="append", default=["signoff/halec_blocks.toml"],
                        help="configurations whose benches and rows join")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run only these benches")
    arguments = parser.parse_args(argv)

    benches = arguments.bench or list(BENCHES)
    unknown = set(benches) - set(BENCHES)
    if unknown:
        parser.error(f"no such bench among the crossings: {sorted(unknown)}")
    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    configs = {}
    for schematic, stem in ((False, "crossings_extracted"), (True, "crossings_schematic")):
        configs[schematic] = folder / f"{stem}.toml"
        configs[schematic].write_text(crossing_config(ROOT / arguments.config, ROOT / arguments.limits,
                                                      [ROOT / path for path in arguments.extra], schematic))

    runs = folder / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    results = run_all(configs, benches, runs, arguments.jobs)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text, misses = markdown(results, commit)
    (ROOT / arguments.out).write_text(text)
    print(f"wrote {arguments.out}: {misses} entries not met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

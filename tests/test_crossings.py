"""Tests of the crossing-run table: its configuration and the reading of signoff's spec tables."""
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin, differential | at least 60 | 90.257 | deg | X1 | 90.257 | 90.257 | met on the schematic |
| output offset | at most 100 | 131.5 | uV | X1 | 131.5 | 131.5 | MISSED on the schematic |
"""


def test_parse_table_rows():
    rows = crossings.parse_table(TABLE)
    assert rows == [("phase margin, differential", "at least 60", "90.257", "deg", "met on the schematic"),
                    ("output offset", "at most 100", "131.5", "uV", "MISSED on the schematic")]


def test_parse_table_empty_or_garbled():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_table("")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_table("row pm_differential, met\nnot a table\n")


def test_markdown_counts_misses():
    rows = crossings.parse_table(TABLE)
    text, misses = crossings.markdown([("stability", [("X1", rows)])], "abc1234")
    assert misses == 1
    assert "abc1234" in text and "1 of the entries above are not met." in text


def test_crossing_config_has_the_crossings_and_every_row():
    text = crossings.crossing_config(ROOT / "signoff/halec.toml", ROOT / "signoff/halec.limits.toml",
                                     [ROOT / "signoff/halec_blocks.toml"])
    config = tomllib.loads(text)
    assert [corner["name"] for corner in config["corner"]] == [f"X{index}" for index in range(1, 15)]
    x4, x6 = config["corner"][3], config["corner"][5]
    assert (x4["process"], x4["vdd"], x4["temp"], x4["res"], x4["cap"]) == ("ss", 1.62, -40, "low", "low")
    assert (x6["process"], x6["vdd"], x6["temp"], x6["res"], x6["cap"]) == ("ff", 1.62, 85, "high", "high")
    limits = tomllib.loads((ROOT / "signoff/halec.limits.toml").read_text())
    names = {row["name"] for row in config["spec"]}
    assert {row["name"] for row in limits["spec"]} <= names
    assert not any(key in row for row in config["spec"] for key in ("corners", "at", "samples"))
    assert "headroom" in {bench["name"] for bench in config["bench"]}


def test_drawn_cells_extracted_unless_schematic():
    paths = (ROOT / "signoff/halec.toml", ROOT / "signoff/halec.limits.toml", [ROOT / "signoff/halec_blocks.toml"])
    extracted = {cell["name"]: cell for cell in tomllib.loads(crossings.crossing_config(*paths))["cell"]}
    assert extracted["halec_stage1"]["extracted"] == "build/merged/halec_stage1.spice"
    schematic = tomllib.loads(crossings.crossing_config(*paths, schematic=True))
    assert not any("layout" in cell or "extracted" in cell for cell in schematic.get("cell", []))
    assert crossings.SCHEMATIC_BENCHES == {"headroom"}


def test_skewed_crossings_only_for_their_benches():
    corners = {name: (process, vdd, temp, passives) for name, process, vdd, temp, passives in crossings.CROSSINGS}
    assert corners["X7"] == ("sf", 1.62, 85, "low") and corners["X14"] == ("fs", 1.62, -40, "high")
    skewed = {(process, temp, passives) for process, vdd, temp, passives in corners.values() if process in ("sf", "fs")}
    assert len(skewed) == 8
    assert crossings.bench_crossings("headroom")[-1] == "X14"
    assert crossings.bench_crossings("noise") == ["X1", "X2", "X3", "X4", "X5", "X6"]


def test_run_all_groups_each_bench_in_crossing_order(monkeypatch, tmp_path):
    calls = []

    def fake(config, bench, crossing, folder):
        calls.append((config, bench, crossing))
        return [("row", "", crossing, "", "met")]

    monkeypatch.setattr(crossings, "run_crossing", fake)
    configs = {False: "extracted.toml", True: "schematic.toml"}
    results = crossings.run_all(configs, ["wake_cm", "noise", "headroom"], tmp_path, 3)
    assert [bench for bench, _ in results] == ["wake_cm", "noise", "headroom"]
    assert [crossing for crossing, _ in results[0][1]] == [name for name, *_ in crossings.CROSSINGS]
    assert [crossing for crossing, _ in results[1][1]] == crossings.PLAIN_CROSSINGS
    assert all(rows[0][2] == crossing for _, per in results for crossing, rows in per)
    assert {config for config, bench, _ in calls if bench == "headroom"} == {"schematic.toml"}
    assert {config for config, bench, _ in calls if bench != "headroom"} == {"extracted.toml"}


def test_failed_run_is_a_miss(monkeypatch, tmp_path):
    class Done:
        returncode = 1
        stdout = "boom"
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done())
    rows = crossings.run_crossing("c.toml", "noise", "X1", tmp_path)
    assert rows[0][4].startswith("failed")
    text, misses = crossings.markdown([("noise", [("X1", rows)])], "abc")
    assert misses == 1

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
    assert [corner["name"] for corner in config["corner"]] == ["X1", "X2", "X3", "X4", "X5", "X6"]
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

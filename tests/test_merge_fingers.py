"""Tests of the finger merge of extracted cells."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

CELL = """* pair, extracted
.subckt pair vdd a b g
X0 a g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=6.5 l=0.5
X1 tail g a vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=1 ps=4
+ w=6.5 l=0.5
X2 b g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=6.5 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=0 ps=0 w=6.5 l=0.5
X4 a g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=6.5 l=1
X5 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C0 a b 0.3f
.ends pair
"""


def fets(text):
    return [merge_fingers.parse_fet(line) for line in text.splitlines() if merge_fingers.parse_fet(line)]


def test_fingers_merged_with_their_areas():
    text, before, after = merge_fingers.merge(CELL)
    assert (before, after) == (5, 3)
    merged = {fet[1] + fet[3] + str(fet[6]["l"]): fet for fet in fets(text)}
    name, drain, gate, source, body, model, parameters = merged["atail0.5"]
    # two fingers, one of them with drain and source swapped: all area on a is 1 + 1
    assert parameters["w"] == pytest.approx(13.0)
    assert (parameters["ad"], parameters["pd"], parameters["as"], parameters["ps"]) == (2, 8, 4, 16)
    assert merged["atail1.0"][6]["w"] == pytest.approx(6.5)


def test_other_lines_pass_through():
    text, _, _ = merge_fingers.merge(CELL)
    assert "X5 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" in text
    assert "C0 a b 0.3f" in text
    assert text.index("C0 a b") < text.index(".ends pair")


def test_shorted_dummy_dropped():
    text, _, _ = merge_fingers.merge(CELL)
    assert "vdd vdd vdd vdd" not in text


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CELL.replace("w=6.5 l=0.5\nX2", "w=six l=0.5\nX2"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt x a\nX0 a a b b sky130_fd_pr__nfet_01v8 ad=1 l=1\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1


def test_finger_count_kept():
    text, _, _ = merge_fingers.merge(CELL)
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert line.endswith("w=13 l=0.5 nf=2")


def test_unequal_fingers_refused():
    with pytest.raises(merge_fingers.MergeError, match="unlike the other fingers"):
        merge_fingers.merge(CELL.replace("as=1 ps=4\n+ w=6.5", "as=1 ps=4\n+ w=3.25"))

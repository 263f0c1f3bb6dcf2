"""Tests of the finger merge of extracted cells, named after the schematic."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* pair and a stacked sink
.subckt pair vdd vss a b g tail bias
xminp a g tail vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=1 as=1 pd=1 ps=1 $ gm/ID 20
xminn b g tail vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 ad=1 as=1 pd=1 ps=1
xsinkt a bias mid vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=1 as=1 pd=1 ps=1
xsinkb mid bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=1 as=1 pd=1 ps=1
.ends pair
"""

EXTRACTED = """* pair, extracted
.subckt pair vdd vss a b g tail bias
X0 a g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=6.5 l=0.5
X1 tail g a vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=1 ps=4
+ w=6.5 l=0.5
X2 b g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=8 w=6.5 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=0 ps=0 w=6.5 l=0.5
X4 tail g b vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=1 ps=4 w=6.5 l=0.5
X5 net_7 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=14
X6 a bias net_7 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=14
X7 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C0 a b 0.3f
.ends pair
"""


def devices(text):
    return {fet[0]: fet for fet in map(merge_fingers.parse_fet, text.splitlines()) if fet}


def test_fingers_named_and_merged():
    text, before, after = merge_fingers.name_by_schematic(EXTRACTED, SCHEMATIC)
    assert (before, after) == (6, 4)
    found = devices(text)
    assert set(found) == {"xminp", "xminn", "xsinkt", "xsinkb"}
    _, drain, gate, source, body, _, parameters = found["xminp"]
    # two fingers, one with drain and source swapped: all area on a is 1 + 1, on tail 2 + 2
    assert (drain, gate, source, body) == ("a", "g", "tail", "vdd")
    assert parameters["w"] == pytest.approx(13.0) and parameters["nf"] == 2
    assert (parameters["ad"], parameters["pd"], parameters["as"], parameters["ps"]) == (2, 8, 4, 16)
    # the stack keeps its extracted middle net
    assert found["xsinkt"][1:5] == ("a", "bias", "net_7", "vss")
    assert found["xsinkb"][1:5] == ("net_7", "bias", "vss", "vss")


def test_other_lines_pass_through_and_dummy_dropped():
    text, _, _ = merge_fingers.name_by_schematic(EXTRACTED, SCHEMATIC)
    assert "X7 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" in text
    assert "C0 a b 0.3f" in text
    assert text.index("C0 a b") < text.index(".ends pair")
    assert "vdd vdd vdd vdd" not in text


def test_missing_finger_refused():
    short = EXTRACTED.replace("X4 tail g b vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=1 ps=4 w=6.5 l=0.5\n", "")
    with pytest.raises(merge_fingers.MergeError, match="xminn"):
        merge_fingers.name_by_schematic(short, SCHEMATIC)


def test_extra_transistor_refused():
    extra = EXTRACTED.replace("C0 a b", "X9 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\nC0 a b")
    with pytest.raises(merge_fingers.MergeError, match="match no schematic"):
        merge_fingers.name_by_schematic(extra, SCHEMATIC)


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.name_by_schematic(EXTRACTED.replace("w=6.5 l=0.5\nX2", "w=six l=0.5\nX2"), SCHEMATIC)


def test_wrong_cell_fails():
    with pytest.raises(merge_fingers.MergeError, match="no subcircuit"):
        merge_fingers.name_by_schematic(EXTRACTED, SCHEMATIC.replace("pair", "other"))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--schematic", str(tmp_path / "s.spice"),
                               "-o", str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("text, value", [("1.00789k", 1007.89), ("126.2", 126.2), ("2e-3", 2e-3), ("3meg", 3e6),
                                         ("0.5u", 0.5e-6), ("4M", 4e-3)])
def test_spice_number_scales(text, value):
    assert merge_fingers.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2x", "k", "", "1.2.3"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        merge_fingers.spice_number(text)

"""Tests of the macro wiring comparison's deck rewriting and table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

MACRO = """* macro
.include spice/halec_core.spice
.include build/spice/halec_seq.spice
.include spice/halec.spice
vsupply vdd 0 {vdd}
xhalec vdd vss inp inn outp outn en clk_chop clk_ref ready halec
cwire_en en vss 20f
cload_p outp 0 5p
"""


def test_flat_macro_include_swaps_levels():
    text = wiring.flat_macro_include(MACRO, "build/wiring/halec_flat.spice")
    lines = text.splitlines()
    assert lines[0] == "* macro"
    assert lines[1] == ".include build/wiring/halec_flat.spice"
    assert not any(line.startswith(".include spice") or "halec_seq" in line for line in lines)
    assert "cwire_en en vss 20f" not in text
    assert "cload_p outp 0 5p" in text


def test_flat_macro_include_without_levels_fails():
    with pytest.raises(WiringError, match="no schematic level"):
        wiring.flat_macro_include("* macro\nxhalec a b halec\n", "flat.spice")


def test_flat_macro_include_without_instance_fails():
    with pytest.raises(WiringError, match="xhalec"):
        wiring.flat_macro_include("* macro\n.include spice/halec.spice\n", "flat.spice")


def test_flat_deck_and_missing_include():
    deck = "power: title\n\n.include benches/macro.inc\n.end\n"
    assert wiring.flat_deck(deck, "build/wiring/macro.inc") == "power: title\n\n.include build/wiring/macro.inc\n.end\n"
    with pytest.raises(WiringError, match="does not include"):
        wiring.flat_deck("power: title\n.end\n", "build/wiring/macro.inc")


def test_flat_config_points_every_bench():
    text = "\n".join(f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"' for bench in wiring.BENCHES)
    flat = wiring.flat_config(text, "build/wiring")
    for bench in wiring.BENCHES:
        assert f'deck = "build/wiring/{bench}.sp"' in flat
    with pytest.raises(WiringError, match="power.sp 0 times"):
        wiring.flat_config(text.replace("benches/power.sp", "benches/other.sp"), "build/wiring")


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwakeup,tt,244.0,us,configured\npower_active,tt,35.1,uW,configured\n")
    assert wiring.read_values(path) == {("wakeup", "tt"): 244.0, ("power_active", "tt"): 35.1}
    with pytest.raises(WiringError, match="missing"):
        wiring.read_values(tmp_path / "none.csv")
    path.write_text("row,where,value,unit,netlist\nwakeup,tt,n/a,us,configured\n")
    with pytest.raises(WiringError, match="is not a number"):
        wiring.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(WiringError, match="no rows"):
        wiring.read_values(path)


def test_compare_signs_and_worst():
    blocks = {("wakeup", "tt"): 200.0, ("power_active", "tt"): 35.0}
    flat = {("wakeup", "tt"): 202.0, ("power_active", "tt"): 34.3}
    rows = wiring.compare(blocks, flat)
    assert rows == [("power_active", "tt", 35.0, 34.3, pytest.approx(-2.0)), ("wakeup", "tt", 200.0, 202.0, pytest.approx(1.0))]
    text = wiring.table(rows, "tt", "abc1234")
    assert "The largest change is -2.000 % (power_active at tt)." in text
    swapped = wiring.compare(flat, blocks)
    assert swapped[1][4] == pytest.approx(-100 * 2 / 202)
    with pytest.raises(WiringError, match="different rows"):
        wiring.compare(blocks, {("wakeup", "tt"): 1.0})

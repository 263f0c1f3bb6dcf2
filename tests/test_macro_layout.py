"""The macro script's netlist reading and its checks on the metal3 columns it draws."""
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import halec  # noqa: E402


@pytest.fixture
def small_seq(monkeypatch):
    monkeypatch.setattr(halec, "SEQ_SPICE", Path(__file__).resolve().parent / "cases" / "macro_seq.spice")


def test_block_ports_map_to_macro_nets(small_seq):
    nets = halec.instance_nets()
    assert nets["halec_core"]["pd"] == "bias_en_b"
    assert nets["halec_seq"]["en"] == "en_clean"
    assert nets["halec_clkgen"]["phi1"] == "phi1"
    assert set(nets) == {"halec_deglitch", "halec_seq", "halec_bias", "halec_clkgen", "halec_core"}


def test_port_count_must_match(monkeypatch, tmp_path):
    short = tmp_path / "halec_seq.spice"
    short.write_text(".subckt halec_seq vdd vss clk_ref en\n.ends halec_seq\n")
    monkeypatch.setattr(halec, "SEQ_SPICE", short)
    with pytest.raises(RuntimeError, match="xseq has 8 nets, halec_seq 4 ports"):
        halec.instance_nets()


def test_columns_of_two_nets_may_not_touch():
    wiring = halec.Wiring(gdstk.Cell("probe"))
    wiring.v3("en", 10.0, 0.0, 20.0)
    wiring.v3("en", 10.5, 0.0, 20.0)
    with pytest.raises(RuntimeError, match="runs into en"):
        wiring.v3("ready", 10.6, 5.0, 8.0)
    wiring.v3("ready", 10.6, 21.0, 30.0)


def test_free_column_skips_taken_ones():
    wiring = halec.Wiring(gdstk.Cell("probe"))
    wiring.v3("en", 10.0, 0.0, 20.0)
    assert wiring.free_x(10.0, 0.0, 5.0) == 11.0
    assert wiring.free_x(10.0, 25.0, 30.0) == 10.0


def test_snap_keeps_a_cut_on_the_grid():
    cell = gdstk.Cell("probe")
    halec.cut(cell, halec.VIA1, 775.977, 51.86)
    (x0, _), (x1, _) = [p for p in cell.polygons if p.layer == 68 and p.datatype == 44][0].bounding_box()
    assert x1 - x0 == pytest.approx(0.15)

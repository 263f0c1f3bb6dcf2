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


def test_tracks_and_outline_grid():
    assert halec.track(halec.track_index(61.89)) == 62.22
    assert halec.track(halec.track_index(63.09)) == 62.9
    assert halec.grid_up(920.39, 15.64) == 922.76
    assert halec.grid_up(288.95, 2.72) == 291.04
    assert halec.grid_up(291.04, 2.72) == 291.04


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_guard_ties_along_the_ring():
    cell = gdstk.Cell("probe")
    halec.rect(cell, halec.MET3, 20.0, -5.0, 20.3, 5.0)
    box = halec.Rect(0, 0, 60, 30)
    halec.guard_ties(cell, box, {(0, "vss"): 40.5, (0, "vdd"): 46.5, (1, "vss"): 80.0})

    # the overlay stops 0.3 um short of the vdd strap (45 to 48 um) on the bottom and top sides
    bottom = sorted(b for b in boxes(cell, halec.MET4) if b[0][1] == 0 and b[1][1] == 0.8 and b[1][0] - b[0][0] > 1)
    assert [(b[0][0], b[1][0]) for b in bottom] == [(0, 44.7), (48.3, 60)]

    # one metal5 jumper a side, from the vss strap over the vdd strap
    jumpers = sorted((b for b in boxes(cell, halec.MET5) if b[1][0] - b[0][0] > 5), key=lambda b: b[0][1])
    assert [(b[0][0], b[1][0]) for b in jumpers] == [(39.0, 50.1), (39.0, 50.1)]

    # stacks every 6 um along 180 um of ring, none under the metal3 wire or beside the vdd strap
    ties = boxes(cell, halec.VIA3)
    assert len(ties) % 4 == 0 and 20 <= len(ties) // 4 <= 30
    assert not any(19.0 <= (b[0][0] + b[1][0]) / 2 <= 21.5 and b[1][1] < 1 for b in ties)
    assert not any(44.0 <= (b[0][0] + b[1][0]) / 2 <= 49.0 for b in ties)


def test_vdd_strap_without_vss_beside_it_refused():
    with pytest.raises(RuntimeError, match="without a vss strap"):
        halec.guard_ties(gdstk.Cell("probe"), halec.Rect(0, 0, 60, 30), {(0, "vdd"): 46.5})

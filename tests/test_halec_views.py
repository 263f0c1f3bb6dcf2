import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import halec_views  # noqa: E402
from halec_views import ViewError  # noqa: E402

SCHEMATIC = ".subckt halec vdd vss inp en\n.ends halec\n"


def small_macro(path, drop_label=None, inner_pin=False, outline=True):
    """A 20 x 10 um macro: a vss bar, a vdd bar with a metal4 strap through via4, inp on top and en below."""
    library = gdstk.Library()
    cell = library.new_cell("halec")
    if outline:
        cell.add(gdstk.rectangle((0, 0), (20, 10), layer=235, datatype=4))
    cell.add(gdstk.rectangle((0.5, 0.5), (19.5, 1.5), layer=72, datatype=20))
    cell.add(gdstk.rectangle((0.5, 2), (19.5, 3), layer=72, datatype=20))
    cell.add(gdstk.rectangle((10, 2), (11, 9), layer=71, datatype=20))
    cell.add(gdstk.rectangle((10.1, 2.1), (10.9, 2.9), layer=71, datatype=44))
    cell.add(gdstk.rectangle((5, 7 if not inner_pin else 6), (5.4, 10 if not inner_pin else 9), layer=70, datatype=20))
    cell.add(gdstk.rectangle((15, 0), (15.4, 4), layer=70, datatype=20))
    labels = {"vss": (72, (5, 1)), "vdd": (72, (5, 2.5)), "inp": (70, (5.2, 9.5 if not inner_pin else 8)),
              "en": (70, (15.2, 0.3))}
    for name, (layer, origin) in labels.items():
        if name != drop_label:
            cell.add(gdstk.Label(name, origin, layer=layer, texttype=5))
    library.write_gds(str(path))


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "halec.spice"
    path.write_text(SCHEMATIC)
    return path


def test_known_macro(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    macro, found = halec_views.write_views(tmp_path / "halec.gds", schematic, tmp_path / "halec.lef",
                                           tmp_path / "halec.v")
    lef = (tmp_path / "halec.lef").read_text()
    assert "SIZE 20.000 BY 10.000 ;" in lef
    assert found["inp"] == [("met3", halec_views.Box(5, 9, 5.4, 10))]
    assert sorted(box.y0 for _, box in found["vdd"]) == [2, 2]
    assert {layer for layer, _ in found["vdd"]} == {"met4", "met5"}
    assert [box for _, box in found["vss"]] == [halec_views.Box(0.5, 0.5, 19.5, 1.5)]
    obstruction = lef.split("  OBS")[1]
    met3 = obstruction.split("LAYER met3 ;")[1].split("LAYER")[0]
    assert "RECT 0.000 1.000 20.000 9.000 ;" in met3
    assert "RECT 0.000 0.000 14.500 1.000 ;" in met3
    assert "RECT 15.900 0.000 20.000 1.000 ;" in met3
    assert "RECT 4.500 9.000 5.900 10.000" not in obstruction
    met5 = obstruction.split("LAYER met5 ;")[1].split("END")[0]
    assert met5.split("\n")[1:-1] == ["      RECT 0.000 0.000 20.000 3.100 ;", "      RECT 0.000 0.400 20.000 4.600 ;"]
    met1 = obstruction.split("LAYER met1 ;")[1].split("LAYER")[0]
    assert met1.split() == ["RECT", "0.000", "0.000", "20.000", "10.000", ";"]
    verilog = (tmp_path / "halec.v").read_text()
    assert "    input  wire inp,\n    input  wire en\n);" in verilog
    assert "`ifdef USE_POWER_PINS\n    inout  wire vdd,\n`endif" in verilog


def test_missing_label_fails(tmp_path, schematic, capsys):
    small_macro(tmp_path / "halec.gds", drop_label="en")
    code = halec_views.main([str(tmp_path / "halec.gds"), "--schematic", str(schematic),
                             "--lef", str(tmp_path / "halec.lef"), "--verilog", str(tmp_path / "halec.v")])
    assert code == 1
    assert "no label for port en" in capsys.readouterr().err
    assert not (tmp_path / "halec.lef").exists()


def test_pin_inside_the_outline_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", inner_pin=True)
    with pytest.raises(ViewError, match="inp does not reach"):
        halec_views.write_views(tmp_path / "halec.gds", schematic, tmp_path / "halec.lef", tmp_path / "halec.v")


def test_missing_outline_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", outline=False)
    with pytest.raises(ViewError, match="0 outlines"):
        halec_views.write_views(tmp_path / "halec.gds", schematic, tmp_path / "halec.lef", tmp_path / "halec.v")


def test_garbled_gds_fails(tmp_path, schematic):
    (tmp_path / "halec.gds").write_text("not a layout\n")
    with pytest.raises(ViewError, match="not a GDS file"):
        halec_views.write_views(tmp_path / "halec.gds", schematic, tmp_path / "halec.lef", tmp_path / "halec.v")


def test_port_without_direction_fails(tmp_path):
    small_macro(tmp_path / "halec.gds")
    path = tmp_path / "halec.spice"
    path.write_text(".subckt halec vdd vss inp en spare\n.ends halec\n")
    with pytest.raises(ViewError, match="spare"):
        halec_views.write_views(tmp_path / "halec.gds", path, tmp_path / "halec.lef", tmp_path / "halec.v")

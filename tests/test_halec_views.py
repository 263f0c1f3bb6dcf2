import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import halec_views  # noqa: E402
from halec_views import Box, ViewError  # noqa: E402

SCHEMATIC = ".subckt halec vdd vss inp en\n.ends halec\n"
TRACKS = CASES / "views_tracks.tcl"
SITE = CASES / "views_site.lef"
EXTRACTED = CASES / "views_extracted.spice"

# 15.64 x 10.88 um: 34 sites by 4 rows, and 23 by 16 metal3 pitches
WIDTH, HEIGHT = 15.64, 10.88


def small_macro(path, drop_label=None, drop_pin=None, inner_pin=False, outline=(WIDTH, HEIGHT), en_x=10.54):
    """vss and vdd on metal4 bars at the left and right edges under a metal5 bar, inp on the top edge and en on the
    bottom edge, both on metal3 tracks."""
    library = gdstk.Library()
    cell = library.new_cell("halec")
    if outline:
        cell.add(gdstk.rectangle((0, 0), outline, layer=235, datatype=4))
    cell.add(gdstk.rectangle((0.5, 0.5), (15.14, 1.5), layer=72, datatype=20))
    pins = {"vss": (71, (0.5, 2.0), (1.5, 8.88)), "vdd": (71, (14.14, 2.0), (15.14, 8.88)),
            "inp": (70, (4.95, 8.84 if not inner_pin else 6.0), (5.25, 10.88 if not inner_pin else 8.04)),
            "en": (70, (en_x - 0.15, 0), (en_x + 0.15, 2.04))}
    cell.add(gdstk.rectangle((0.5, 0.5), (1.5, 10.38), layer=71, datatype=20))
    cell.add(gdstk.rectangle((14.14, 0.5), (15.14, 10.38), layer=71, datatype=20))
    cell.add(gdstk.rectangle((4.95, 6.0), (5.25, 10.88), layer=70, datatype=20))
    cell.add(gdstk.rectangle((en_x - 0.15, 0), (en_x + 0.15, 4.0), layer=70, datatype=20))
    for name, (layer, low, high) in pins.items():
        if name != drop_pin:
            cell.add(gdstk.rectangle(low, high, layer=layer, datatype=16))
        if name != drop_label:
            centre = ((low[0] + high[0]) / 2, (low[1] + high[1]) / 2)
            cell.add(gdstk.Label(name, centre, layer=layer, texttype=5))
            cell.add(gdstk.Label(name, centre, layer=layer, texttype=16))
    library.write_gds(str(path))


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "halec.spice"
    path.write_text(SCHEMATIC)
    return path


def views(tmp_path, schematic, extracted=EXTRACTED, tracks=TRACKS):
    return halec_views.write_views(tmp_path / "halec.gds", schematic, extracted, tmp_path / "halec.lef",
                                   tmp_path / "halec.v", tracks, SITE)


def test_known_macro(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    macro, found, areas = views(tmp_path, schematic)
    lef = (tmp_path / "halec.lef").read_text()
    assert "SIZE 15.640 BY 10.880 ;\n  SYMMETRY X Y ;" in lef
    assert found["inp"] == [("met3", Box(4.95, 8.84, 5.25, 10.88))]
    assert found["en"] == [("met3", Box(10.39, 0, 10.69, 2.04))]
    assert found["vss"] == [("met4", Box(0.5, 2.0, 1.5, 8.88))]
    assert found["vdd"] == [("met4", Box(14.14, 2.0, 15.14, 8.88))]

    # inp touches a drain of 0.5 and a source of 0.3 um2; en drives gates of 1 x 0.5 and 2 x 0.5 um
    assert areas["inp"] == pytest.approx((0.0, 0.8))
    assert areas["en"] == pytest.approx((1.5, 0.0))
    assert ("    USE SIGNAL ;\n    ANTENNAGATEAREA 1.5000 LAYER met3 ;\n    ANTENNADIFFAREA 0.0000 LAYER met3 ;"
            in lef.split("PIN en")[1])
    assert "ANTENNADIFFAREA 0.8000 LAYER met3 ;" in lef.split("PIN inp")[1].split("END inp")[0]
    assert "ANTENNA" not in lef.split("PIN vdd")[1].split("END vdd")[0]

    obstruction = lef.split("  OBS")[1]
    met3 = obstruction.split("LAYER met3 ;")[1].split("LAYER")[0]
    assert "RECT 0.000 2.040 15.640 8.840 ;" in met3
    assert "RECT 0.000 0.000 9.890 2.040 ;" in met3
    assert "RECT 11.190 0.000 15.640 2.040 ;" in met3
    met5 = obstruction.split("LAYER met5 ;")[1].split("END")[0]
    assert met5.split("\n")[1:-1] == ["      RECT 4.700 0.000 10.940 10.880 ;", "      RECT 0.000 0.000 15.640 3.100 ;"]
    met1 = obstruction.split("LAYER met1 ;")[1].split("LAYER")[0]
    assert met1.split() == ["RECT", "0.000", "0.000", "15.640", "10.880", ";"]
    verilog = (tmp_path / "halec.v").read_text()
    assert "    input  wire inp,\n    input  wire en\n);" in verilog
    assert "`ifdef USE_POWER_PINS\n    inout  wire vdd,\n`endif" in verilog


def test_missing_label_fails(tmp_path, schematic, capsys):
    small_macro(tmp_path / "halec.gds", drop_label="en")
    code = halec_views.main([str(tmp_path / "halec.gds"), "--schematic", str(schematic), "--extracted",
                             str(EXTRACTED), "--tracks", str(TRACKS), "--tech-lef", str(SITE),
                             "--lef", str(tmp_path / "halec.lef"), "--verilog", str(tmp_path / "halec.v")])
    assert code == 1
    assert "carries no label" in capsys.readouterr().err
    assert not (tmp_path / "halec.lef").exists()


def test_label_without_pin_shape_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", drop_pin="inp")
    with pytest.raises(ViewError, match="inp lies on no met3 pin shape"):
        views(tmp_path, schematic)


def test_pin_off_track_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", en_x=10.64)
    with pytest.raises(ViewError, match=r"en has its centre \(10.640, 1.020\) off the met3 tracks"):
        views(tmp_path, schematic)


def test_outline_off_the_site_grid_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", outline=(WIDTH + 0.68, HEIGHT))
    with pytest.raises(ViewError, match="width 16.320 is no whole number of sites of 0.46"):
        views(tmp_path, schematic)


def test_outline_off_the_track_pitch_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", outline=(WIDTH + 0.46, HEIGHT))
    with pytest.raises(ViewError, match="width 16.100 is no whole number of met3 pitches"):
        views(tmp_path, schematic)


def test_pin_inside_the_outline_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", inner_pin=True)
    with pytest.raises(ViewError, match="inp does not reach"):
        views(tmp_path, schematic)


def test_missing_outline_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds", outline=None)
    with pytest.raises(ViewError, match="0 outlines"):
        views(tmp_path, schematic)


def test_garbled_gds_fails(tmp_path, schematic):
    (tmp_path / "halec.gds").write_text("not a layout\n")
    with pytest.raises(ViewError, match="not a GDS file"):
        views(tmp_path, schematic)


def test_port_without_direction_fails(tmp_path):
    small_macro(tmp_path / "halec.gds")
    path = tmp_path / "halec.spice"
    path.write_text(".subckt halec vdd vss inp en spare\n.ends halec\n")
    with pytest.raises(ViewError, match="spare"):
        views(tmp_path, path)


def test_missing_extraction_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    with pytest.raises(ViewError, match="cannot read extraction"):
        views(tmp_path, schematic, extracted=tmp_path / "none.spice")


def test_transistor_without_size_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("w=2 l=0.5", "w=2 l=half"))
    with pytest.raises(ViewError, match="garbled.spice:6: unreadable size"):
        views(tmp_path, schematic, extracted=garbled)


def test_pin_on_no_device_fails(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    cut = tmp_path / "cut.spice"
    cut.write_text(EXTRACTED.read_text().replace(" en ", " en_x "))
    with pytest.raises(ViewError, match="pin en reaches no gate or diffusion"):
        views(tmp_path, schematic, extracted=cut)


def test_garbled_tracks_fail(tmp_path, schematic):
    small_macro(tmp_path / "halec.gds")
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text(TRACKS.read_text().replace("-y_pitch 0.68", "-y_pitch"))
    with pytest.raises(ViewError, match="tracks.tcl:2: not a make_tracks line"):
        views(tmp_path, schematic, tracks=tracks)

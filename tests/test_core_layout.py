"""The core script's placement arithmetic agrees with how gdstk places a reference."""
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import halec_core  # noqa: E402


class FakeLeaf:
    """An L-shaped cell with one labelled metal3 port, read the way Leaf reads a GDS."""

    def __init__(self):
        self.cell = gdstk.Cell("probe_leaf")
        self.cell.add(gdstk.rectangle((0, 0), (10, 2), layer=70, datatype=20))
        self.cell.add(gdstk.rectangle((0, 0), (2, 6), layer=70, datatype=20))
        self.cell.add(gdstk.Label("port", (9, 1), layer=70, texttype=5))
        self.cells = [self.cell]
        self.bbox = halec_core.Rect(0, 0, 10, 6)
        self.ports = {"port": (halec_core.MET3, (9, 1), halec_core.Rect(0, 0, 10, 2))}


def flattened_label(leaf, x, y, turns, mirror):
    top = gdstk.Cell("probe_top")
    placed = halec_core.Placed(top, leaf, x, y, turns, mirror)
    flat = top.copy("probe_flat").flatten()
    (origin,) = [label.origin for label in flat.labels]
    (x0, y0), (x1, y1) = flat.bounding_box()
    return placed, origin, (x0, y0, x1, y1)


@pytest.mark.parametrize("turns", [0, 1, 2, 3, -1])
@pytest.mark.parametrize("mirror", [False, True])
def test_port_and_outline_follow_gdstk(turns, mirror):
    leaf = FakeLeaf()
    placed, origin, outline = flattened_label(leaf, 30.0, -7.0, turns, mirror)
    assert placed.port("port")[1] == pytest.approx(origin)
    box = placed.bbox
    assert (box.x0, box.y0, box.x1, box.y1) == pytest.approx(outline)


def test_known_positions():
    leaf = FakeLeaf()
    # a quarter turn clockwise takes (9, 1) to (1, -9); a mirror takes it to (-9, 1)
    assert halec_core.Placed(gdstk.Cell("a"), leaf, 0, 0, turns=-1).port("port")[1] == pytest.approx((1, -9))
    assert halec_core.Placed(gdstk.Cell("b"), leaf, 0, 0, mirror=True).port("port")[1] == pytest.approx((-9, 1))


@pytest.mark.parametrize("turns, mirror", [(0, False), (-1, False), (0, True), (2, True)])
def test_at_puts_the_outline_corner_where_asked(turns, mirror):
    leaf = FakeLeaf()
    x, y = halec_core.at(leaf, 12.5, 40.0, turns, mirror)
    box = halec_core.Placed(gdstk.Cell("c"), leaf, x, y, turns, mirror).bbox
    assert (box.x0, box.y0) == pytest.approx((12.5, 40.0))


def test_track_is_just_above_the_label():
    leaf = FakeLeaf()
    placed = halec_core.Placed(gdstk.Cell("d"), leaf, 5.0, 5.0)
    assert placed.track("port") == pytest.approx((14.0, 6.1))


def test_unknown_port_fails():
    leaf = FakeLeaf()
    with pytest.raises(KeyError):
        halec_core.Placed(gdstk.Cell("e"), leaf, 0, 0).port("sump")

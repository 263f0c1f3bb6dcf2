import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

from devices import Builder, Device, Rect  # noqa: E402
from ota_floor import Floor, Part  # noqa: E402


def fake_mos(name, gate):
    """A 2 x 2 um stand-in for a generator cell: two stripes, one gate pad above or below them, two ring strips."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=235, datatype=4))
    pad = Rect(0.9, 1.65, 1.1, 1.88) if gate == "top" else Rect(0.9, 0.12, 1.1, 0.35)
    terminals = {"g": [pad],
                 "sd": [Rect(0.45, 0.5, 0.68, 1.5), Rect(1.32, 0.5, 1.55, 1.5)],
                 "b": [Rect(0.05, 0.1, 0.28, 1.9), Rect(1.72, 0.1, 1.95, 1.9)]}
    return Device(name, cell, terminals)


def stacked_floor(order):
    lower = fake_mos("lower", "bottom")
    upper = fake_mos("upper", "top")
    floor = Floor(Builder("test"), ["n1", "n2", "vss"], [], ["n1", "n2", "vss"], order=order)
    floor.row([Part(lower, "vss", "n1", "n1", "n1")])
    floor.row([Part(upper, "vss", "n2", "n2", "n2")])
    return floor


def test_tracks_and_columns():
    floor = stacked_floor({1: [["n2"], ["n1"]]})
    floor.build()
    # both stripes meet in the middle channel, the lower device's from below
    assert floor.track_y[1]["n2"] > floor.track_y[1]["n1"]
    assert "vss" in floor.track_y[0] and "vss" in floor.track_y[2]
    assert floor.column_x["n1"] < floor.column_x["n2"] < floor.column_x["vss"]
    labels = {label.text for label in floor.b.top.labels}
    assert labels == {"n1", "n2", "vss"}


def test_crossing_escapes_refused():
    # n1 above n2: the escapes from above and below overlap at the same x
    floor = stacked_floor({1: [["n1"], ["n2"]]})
    with pytest.raises(RuntimeError, match="too close"):
        floor.build()


def test_net_without_spine_refused():
    device = fake_mos("single", "top")
    floor = Floor(Builder("test"), [], [], ["a"])
    floor.row([Part(device, "a", "b", "c", "d")])
    with pytest.raises(RuntimeError, match="no spine"):
        floor.build()

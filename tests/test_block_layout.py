"""Geometry helpers of the bias, en filter and clock generator layouts."""
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import halec_clkgen  # noqa: E402
from devices import Device, Rect  # noqa: E402
from floor_parts import Fixed, string_ends  # noqa: E402


def test_access_window_keeps_the_mcon_on_the_pin_and_off_the_rails():
    # a pin 0.33 um wide and tall enough to reach both rails
    (window,) = halec_clkgen.access_windows([Rect(0.32, 0.2, 0.65, 2.6)])
    x0, x1, y = window
    assert (x0, x1) == pytest.approx((0.405, 0.565))
    assert halec_clkgen.PAD_LOW <= y <= halec_clkgen.PAD_HIGH


def test_pin_too_narrow_for_an_mcon_has_no_window():
    assert halec_clkgen.access_windows([Rect(0.3, 1.0, 0.45, 1.5)]) == []


def test_access_points_keep_the_riser_pitch():
    # the output's wide window lies between two narrow inputs, as in nand3_1
    windows = {"C": [(0.195, 0.245, 1.0)], "B": [(0.95, 1.155, 1.0)], "A": [(1.53, 1.67, 1.1)],
               "Y": [(0.6, 0.61, 1.0), (0.6, 0.76, 1.9)]}
    points = halec_clkgen.assign_access(windows)
    assert points == {"C": (0.195, 1.0), "Y": (0.6, 1.0), "B": (1.0, 1.0), "A": (1.53, 1.1)}


def test_access_respects_the_previous_cell():
    windows = {"A": [(0.2, 0.5, 1.0)]}
    assert halec_clkgen.assign_access(windows, taken=0.0)["A"][0] == pytest.approx(0.4)
    assert halec_clkgen.assign_access(windows, taken=0.2) is None


def test_ports_get_levels_of_their_own():
    spans = {"vdd": (-1.0, 50.0), "a": (0.0, 10.0), "b": (11.0, 20.0), "c": (5.0, 15.0)}
    levels = halec_clkgen.pack(spans, keep_alone=["vdd"])
    assert levels[0] == ["vdd"]
    assert ["a", "b"] in levels and ["c"] in levels


@pytest.mark.parametrize("count, last", [(1, "top"), (4, "bottom"), (7, "top"), (48, "bottom")])
def test_serpentine_ends(count, last):
    assert string_ends(count) == ("bottom", last)


def test_fixed_part_yields_its_terminals():
    cell = gdstk.Cell("probe_fixed")
    cell.add(gdstk.rectangle((0, 0), (2, 2)))
    pads = [Rect(0, 0, 0.3, 0.3), Rect(1.7, 1.7, 2, 2)]
    part = Fixed(Device("probe_fixed", cell, {"ends": pads}), [("ends", 0, "a", "down"), ("ends", 1, "b", "up")])
    found = [(shape, net, side) for shape, net, side, _ in part.terminals({"ends": pads})]
    assert found == [(pads[0], "a", "down"), (pads[1], "b", "up")]

"""halec_caps: common-centroid array of 82 cap_mim_m3_1 units in a ring of dummies."""

import argparse
from pathlib import Path

import gdstk

import devices as dev
from devices import MET1, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4, rect, via_array, label

UNIT = 9.85
HALF = 7                # columns in each half of the array
ROWS = 6

# Plates of one half-row are one metal3 sheet. Where neighbours sit on different plates, capm.11
# keeps every capm 1.34 um from the other plate, met3.3d keeps wide plates 0.4 um apart, and each
# plate reaches EXTEND past its capm so that Cfb sees as much bottom-plate metal around it as a
# Cin unit inside a sheet.
PITCH_SHARED = 10.75
EXTEND = 1.05
PITCH_APART = 12.4
CHANNEL = 13.0          # between the two Cfb columns, for their two metal2 wires
ROW_PITCH = 11.45

# wires
CFB_WIRE = (0.175, 0.775)    # metal2 of each Cfb bottom plate, from its plate edge into the channel
SUM_STRIP = 2.0
EXIT = 1.6           # metal5 between two dummy rows, whose top plates are 1.99 um apart
TAB = 1.5
STUB = 1.0


def columns():
    """x of every column, the dummy columns -1 and 2 * HALF included."""
    xs = {-1: 0.0}
    for column in range(0, 2 * HALF + 1):
        if column == HALF:
            step = CHANNEL
        elif column in (HALF - 1, HALF + 1):
            step = PITCH_APART
        else:
            step = PITCH_SHARED
        xs[column] = xs[column - 1] + step
    return xs


def polarity(row, side):
    """'p' or 'n': which Cin a half-row holds. The pattern is point-symmetric about the centre."""
    left = "p" if row % 2 else "n"
    if side == "left":
        return left
    return "n" if left == "p" else "p"


def plate_polarity(row, side):
    """Bottom net of a half-row; the dummy rows take the net of the row beside them."""
    return polarity(min(max(row, 0), ROWS - 1), side)


def role(row, column):
    """What sits at an inner position: cin, cfb or dummy."""
    if row == ROWS // 2 and column in (HALF - 1, HALF):
        return "cfb"
    if row == ROWS // 2 - 1 and column in (HALF - 1, HALF):
        return "dummy"
    return "cin"


def unit_map():
    """Centre and name of every unit: P and N for Cin, FP and FN for Cfb, d for a dummy."""
    xs = columns()
    names = {}
    for row in range(-1, ROWS + 1):
        for column in range(-1, 2 * HALF + 1):
            y = (row + 1) * ROW_PITCH
            inner = 0 <= row < ROWS and 0 <= column < 2 * HALF
            kind = role(row, column) if inner else "dummy"
            side = "left" if column < HALF else "right"
            if kind == "cin":
                names[xs[column], y] = polarity(row, side).upper()
            elif kind == "cfb":
                names[xs[column], y] = "FP" if column < HALF else "FN"
            else:
                names[xs[column], y] = "d"
    return names


def build():
    unit = dev.mim_unit(UNIT, UNIT)
    top = gdstk.Cell("halec_caps")
    xs = columns()
    ys = {row: (row + 1) * ROW_PITCH for row in range(-1, ROWS + 1)}
    placed = {}
    for row in range(-1, ROWS + 1):
        for column in range(-1, 2 * HALF + 1):
            placed[row, column] = unit.place(top, xs[column], ys[row])
    capm_half = unit.terminals["capm"].width / 2
    plate_half = unit.terminals["plate"].height / 2
    reach = capm_half + EXTEND

    # bottom plates: one metal3 sheet for each half-row; Cfb plates and the inner dummies widened
    for row in range(-1, ROWS + 1):
        y0, y1 = ys[row] - plate_half, ys[row] + plate_half
        for side in ("left", "right"):
            span = range(-1, HALF) if side == "left" else range(HALF, 2 * HALF + 1)
            inner = HALF - 1 if side == "left" else HALF
            members = [column for column in span if row in (-1, ROWS) or role(row, column) != "cfb"]
            x0 = min(placed[row, column]["plate"].x0 for column in members)
            x1 = max(placed[row, column]["plate"].x1 for column in members)
            if inner not in members:
                x0, x1 = (x0, xs[HALF - 2] + reach) if side == "left" else (xs[HALF + 1] - reach, x1)
                rect(top, MET3, xs[inner] - reach, y0, xs[inner] + reach, y1)
            elif row not in (-1, ROWS):
                x0, x1 = (x0, xs[inner] + reach) if side == "left" else (xs[inner] - reach, x1)
            rect(top, MET3, x0, y0, x1, y1)

    # dummies: top plate shorted to the bottom plate through via3 outside the capm, every plate
    # on the Cin net of its half-row, so none floats
    for row in (-1, ROWS):
        for span in (range(-1, HALF), range(HALF, 2 * HALF + 1)):
            for column in list(span)[:-1]:
                left, right = placed[row, column]["top"], placed[row, column + 1]["top"]
                gap_x = (placed[row, column]["capm"].x1 + placed[row, column + 1]["capm"].x0) / 2
                rect(top, MET4, left.x1 - 0.5, ys[row] - 0.5, right.x0 + 0.5, ys[row] + 0.5)
                via_array(top, VIA3, gap_x - 0.2, ys[row] - 0.5, gap_x + 0.2, ys[row] + 0.5)
    for row in range(ROWS):
        for column, sign in ((-1, -1), (2 * HALF, 1)):
            patch = placed[row, column]["top"]
            edge = placed[row, column]["plate"].x0 if sign < 0 else placed[row, column]["plate"].x1
            outer = edge + sign * TAB
            via_array(top, VIA3, min(edge, outer), ys[row] - STUB / 2, max(edge, outer), ys[row] + STUB / 2)
            near = patch.x0 + 0.5 if sign < 0 else patch.x1 - 0.5
            rect(top, MET4, near, ys[row] - STUB / 2, outer, ys[row] + STUB / 2)
        for column in range(2 * HALF):
            if role(row, column) != "dummy":
                continue
            patch = placed[row, column]["top"]
            sign = 1 if column < HALF else -1
            edge = xs[column] + sign * capm_half
            via_x = xs[column] + sign * (capm_half + EXTEND / 2 + 0.1)
            via_array(top, VIA3, via_x - 0.2, ys[row] - 0.5, via_x + 0.2, ys[row] + 0.5)
            near = patch.x1 - 0.5 if sign > 0 else patch.x0 + 0.5
            rect(top, MET4, near, ys[row] - 0.5, via_x, ys[row] + 0.5)

    # metal3 tabs, via2 and metal2 stubs out to the side spines
    left_edge = placed[0, -1]["plate"].x0
    right_edge = placed[0, 2 * HALF]["plate"].x1
    spine = {}
    for side, sign, edge in (("left", -1, left_edge), ("right", 1, right_edge)):
        outer = edge + sign * TAB
        spine[side] = {
            "n_bot": (outer + sign * 1.0, outer + sign * 2.0),
            "p_bot": (outer + sign * 3.0, outer + sign * 4.0),
            "n_sum": (outer + sign * 5.0, outer + sign * 6.6),
            "p_sum": (outer + sign * 8.8, outer + sign * 10.8),
        }
        for row in range(-1, ROWS + 1):
            pol = plate_polarity(row, side)
            y = ys[row]
            rect(top, MET3, edge, y - STUB, outer, y + STUB)
            via_array(top, VIA2, min(edge, outer), y - STUB / 2, max(edge, outer), y + STUB / 2)
            far = spine[side][f"{pol}_bot"][1]
            rect(top, MET2, far, y - STUB / 2, edge, y + STUB / 2)
            if pol == "n":
                lo, hi = sorted(spine[side]["n_bot"])
                via_array(top, VIA1, lo, y - STUB / 2, hi, y + STUB / 2)

    # Top plates: a metal5 strip along each half-row, via4 into every Cin and Cfb patch. The strip
    # leaves between two rows of the dummy column, not over a dummy, because a dummy's top plate
    # is on the Cin net below it and 19 um2 of metal5 over it added 1.3 fF to one Cin only.
    for row in range(ROWS):
        for side in ("left", "right"):
            pol = polarity(row, side)
            span = range(0, HALF) if side == "left" else range(HALF, 2 * HALF)
            members = [column for column in span if role(row, column) != "dummy"]
            y = ys[row]
            y_exit = y + ROW_PITCH / 2
            for column in members:
                patch = placed[row, column]["top"]
                via_array(top, VIA4, patch.xc - 2.0, y - 0.7, patch.xc + 2.0, y + 0.7)
            if side == "left":
                inner = placed[row, max(members)]["top"].x1
                outer_patch = placed[row, 0]["top"].x0
                far = min(spine[side][f"{pol}_sum"])
                turn = (outer_patch, outer_patch + EXIT)
            else:
                inner = placed[row, min(members)]["top"].x0
                outer_patch = placed[row, 2 * HALF - 1]["top"].x1
                far = max(spine[side][f"{pol}_sum"])
                turn = (outer_patch - EXIT, outer_patch)
            rect(top, MET5, outer_patch, y - SUM_STRIP / 2, inner, y + SUM_STRIP / 2)
            rect(top, MET5, turn[0], y - SUM_STRIP / 2, turn[1], y_exit + EXIT / 2)
            rect(top, MET5, far, y_exit - EXIT / 2, turn[1] if side == "left" else turn[0], y_exit + EXIT / 2)
            if pol == "n":
                lo, hi = sorted(spine[side]["n_sum"])
                via_array(top, VIA4, lo, y_exit - EXIT / 2, hi, y_exit + EXIT / 2)

    # side spines and the buses: Cin plates along the top, summing nodes along the bottom
    ring_top = ys[ROWS] + plate_half
    ring_bottom = ys[-1] - plate_half
    buses = {
        "n_bot": (MET1, ring_top + 2.6, ring_top + 3.6),
        "p_bot": (MET2, ring_top + 4.6, ring_top + 5.6),
        "n_sum": (MET4, ring_bottom - 2.6, ring_bottom - 1.0),
        "p_sum": (MET5, ring_bottom - 6.6, ring_bottom - 4.6),
    }
    spine_layer = {"n_bot": MET1, "p_bot": MET2, "n_sum": MET4, "p_sum": MET5}
    names = {"n_bot": "cinn_bot", "p_bot": "cinp_bot", "n_sum": "sumn", "p_sum": "sump"}
    for net, (layer, y0, y1) in buses.items():
        pol = net[0]
        for side in ("left", "right"):
            lo, hi = sorted(spine[side][net])
            if net.endswith("bot"):
                side_rows = [row for row in range(-1, ROWS + 1) if plate_polarity(row, side) == pol]
            else:
                side_rows = [row for row in range(ROWS) if polarity(row, side) == pol]
            if net.endswith("bot"):
                rect(top, spine_layer[net], lo, ys[min(side_rows)] - STUB, hi, y1)
            else:
                rect(top, spine_layer[net], lo, y0, hi, ys[max(side_rows)] + ROW_PITCH / 2 + EXIT / 2)
        x0 = min(spine["left"][net])
        x1 = max(spine["right"][net])
        rect(top, layer, x0, y0, x1, y1)
        label(top, layer, names[net], (x0 + x1) / 2, (y0 + y1) / 2)

    # Cfb bottom plates: metal2 up the centre channel, metal3 across the top buses
    port_y = ring_top + 7.0
    for column, sign, name in ((HALF - 1, 1, "cfbp_bot"), (HALF, -1, "cfbn_bot")):
        y = ys[ROWS // 2]
        inner = xs[column] + sign * (capm_half + 0.2)
        x0, x1 = sorted((inner + sign * CFB_WIRE[0], inner + sign * CFB_WIRE[1]))
        via_array(top, VIA2, x0, y - 1.0, x1, y + 1.0)
        rect(top, MET2, x0, y - 1.0, x1, ring_top + 2.0)
        via_array(top, VIA2, x0, ring_top + 1.4, x1, ring_top + 2.0)
        rect(top, MET3, x0, ring_top + 1.4, x1, port_y)
        label(top, MET3, name, (x0 + x1) / 2, port_y - 0.4)

    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_caps.gds")
    args = parser.parse_args()
    top = build()
    library = gdstk.Library("halec_caps")
    library.add(top, *top.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()

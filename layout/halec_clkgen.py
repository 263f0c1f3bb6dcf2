"""Layout of halec_clkgen: the kit's cells in one tapped row, the delay devices and capacitors beside it, and a
channel of metal3 tracks above, one a net, reached from every pin by a metal2 riser."""

import argparse
import itertools
import re

import gdstk

from devices import PDK_ROOT, Builder, Rect, mim, mos, snap

PORTS = ["vdd", "vss", "clk_chop", "chop_en", "rst_sum", "phi1", "phi1_b", "phi2", "phi2_b", "dem1", "dem1_b",
         "dem2", "dem2_b"]
LIBRARY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PREFIX = "sky130_fd_sc_hd__"
TAP = "tapvpwrvgnd_1"

# Kit cells as in spice/halec_clkgen.spice, in row order: name, cell, {pin: net}
CELLS = [
    ("xgate", "and2_1", {"A": "clk_chop", "B": "chop_en", "X": "clkg"}),
    ("xrstb", "and2b_1", {"A_N": "rst_sum", "B": "chop_en", "X": "runrb"}),
    ("xclkd", "inv_1", {"A": "clkds", "Y": "clkgd"}),
    ("xff1", "nand2_1", {"A": "ff4", "B": "ff2", "Y": "ff1"}),
    ("xff2", "nand3_1", {"A": "ff1", "B": "runrb", "C": "clkg", "Y": "ff2"}),
    ("xff3", "nand3_1", {"A": "ff2", "B": "clkgd", "C": "ff4", "Y": "ff3"}),
    ("xff4", "nand2_1", {"A": "ff3", "B": "runrb", "Y": "ff4"}),
    ("xff5", "nand2_1", {"A": "ff2", "B": "runb", "Y": "run"}),
    ("xff6", "nand3_1", {"A": "run", "B": "ff3", "C": "runrb", "Y": "runb"}),
    ("xclkb", "inv_1", {"A": "clkg", "Y": "clkgb"}),
    ("xreq", "nand2_1", {"A": "run", "B": "clkgb", "Y": "req"}),
    ("xreqb", "inv_1", {"A": "req", "Y": "reqb"}),
    ("xnor1", "nor2_1", {"A": "reqb", "B": "del2", "Y": "nov1"}),
    ("xnor2", "nor2_1", {"A": "req", "B": "del1", "Y": "nov2"}),
    ("xd1i", "inv_1", {"A": "slow1", "Y": "del1"}),
    ("xd2i", "inv_1", {"A": "slow2", "Y": "del2"}),
    ("xnov1b", "inv_1", {"A": "nov1", "Y": "nov1b"}),
    ("xnov2b", "inv_1", {"A": "nov2", "Y": "nov2b"}),
    ("xs1", "nand2_1", {"A": "run", "B": "nov1b", "Y": "sel1"}),
    ("xs2", "nand2_1", {"A": "run", "B": "nov2b", "Y": "sel2"}),
    ("xy1", "nand2_1", {"A": "chop_en", "B": "sel1", "Y": "y1"}),
    ("xy2", "nand2_1", {"A": "chop_en", "B": "sel2", "Y": "y2"}),
    ("xz1", "nand3_1", {"A": "chop_en", "B": "run", "C": "nov1b", "Y": "z1"}),
    ("xz2", "nand3_1", {"A": "chop_en", "B": "run", "C": "nov2", "Y": "z2"}),
    ("xo1", "inv_4", {"A": "y1", "Y": "phi1"}),
    ("xo1i", "inv_1", {"A": "y1", "Y": "y1b"}),
    ("xo1b", "inv_4", {"A": "y1b", "Y": "phi1_b"}),
    ("xo2", "inv_4", {"A": "y2", "Y": "phi2"}),
    ("xo2i", "inv_1", {"A": "y2", "Y": "y2b"}),
    ("xo2b", "inv_4", {"A": "y2b", "Y": "phi2_b"}),
    ("xo3", "inv_4", {"A": "z1", "Y": "dem1_b"}),
    ("xo3i", "inv_1", {"A": "z1", "Y": "z1b"}),
    ("xo3b", "inv_4", {"A": "z1b", "Y": "dem1"}),
    ("xo4", "inv_4", {"A": "z2", "Y": "dem2"}),
    ("xo4i", "inv_1", {"A": "z2", "Y": "z2b"}),
    ("xo4b", "inv_4", {"A": "z2b", "Y": "dem2_b"}),
]
# a tap before the first cell, after every few cells and after the last, well within the kit's tap distance
TAP_EVERY = 6

# delay devices beside the row: kind, w, l, drain, gate, source, body
DEVICES = [("xclkdp", "pfet_01v8", 0.42, 4, "clkds", "clkg", "vdd", "vdd"),
           ("xclkdn", "nfet_01v8", 0.42, 4, "clkds", "clkg", "vss", "vss"),
           ("xd1p", "pfet_01v8", 0.42, 6, "slow1", "nov1", "vdd", "vdd"),
           ("xd1n", "nfet_01v8", 0.42, 1, "slow1", "nov1", "vss", "vss"),
           ("xd2p", "pfet_01v8", 0.42, 6, "slow2", "nov2", "vdd", "vdd"),
           ("xd2n", "nfet_01v8", 0.42, 1, "slow2", "nov2", "vss", "vss")]
# delay capacitors above the channel: top plate, bottom plate
CAPACITORS = [("xd1c", "slow1", "vss"), ("xd2c", "slow2", "vss")]
CAP_SIDE = 2

SITE = 0.46
ROW_HEIGHT = 2.72
RAIL = 0.48
DEVICE_GAP = 2.0

# Pin access: an mcon and a via1 stacked on one metal1 pad, and a metal2 riser from it. Pads stay clear of the
# rails, and risers of different pins keep RISER_PITCH apart, so that no pad meets another pin's riser.
PAD = (0.26, 0.33)
MCON = 0.17
PAD_LOW = RAIL / 2 + 0.14 + PAD[1] / 2
PAD_HIGH = ROW_HEIGHT - RAIL / 2 - 0.14 - PAD[1] / 2
RISER = 0.14
RISER_PITCH = 0.4

# channel: a track as wide as a via2's metal3, so that vias on one track leave no notch
TRACK = 0.34
TRACK_PITCH = 0.7
CHANNEL_CLEAR = 1.5
SPAN_GAP = 1.0


def read_macro(text, cell):
    """Width of one kit cell and the li1 rectangles of each of its pins, from the kit's LEF: (width, {pin: [Rect]})."""
    macro = re.search(rf"MACRO {PREFIX}{cell}\n(.*?)END {PREFIX}{cell}\n", text, re.S).group(1)
    width = float(re.search(r"SIZE ([\d.]+) BY", macro).group(1))
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1\n", macro, re.S):
        layer = None
        for match in re.finditer(r"LAYER (\w+) ;|RECT ([-\d. ]+) ;", body):
            if match.group(1):
                layer = match.group(1)
            elif layer == "li1":
                pins.setdefault(name, []).append(Rect(*map(float, match.group(2).split())))
    return width, pins


def access_windows(rects):
    """Where the pad's mcon can sit wholly on a pin: (x0, x1, y) for each of its rectangles that allows one."""
    windows = []
    half = MCON / 2
    for shape in rects:
        y0, y1 = max(shape.y0 + half, PAD_LOW), min(shape.y1 - half, PAD_HIGH)
        x0, x1 = shape.x0 + half, shape.x1 - half
        if y0 <= y1 and x0 <= x1:
            windows.append((x0, x1, snap((y0 + y1) / 2)))
    return windows


def assign_access(windows, taken=-1e9):
    """One access point for each pin, RISER_PITCH apart from each other and from taken.

    windows: {pin: [(x0, x1, y)]} in row coordinates. Every choice of one window a pin is tried, with the
    points placed earliest window end first; the choice that ends leftmost wins. Returns {pin: (x, y)} or None.
    """
    best = None
    pins = list(windows)
    for choice in itertools.product(*(windows[pin] for pin in pins)):
        points = {}
        last = taken
        for pin, (x0, x1, y) in sorted(zip(pins, choice), key=lambda item: (item[1][1], item[1][0])):
            x = snap(max(x0, last + RISER_PITCH))
            if x > x1 + 1e-9:
                break
            points[pin] = (x, y)
            last = x
        else:
            if best is None or last < max(x for x, _ in best.values()):
                best = points
    return best


def pack(spans, keep_alone=()):
    """Track levels for nets with x spans: nets in keep_alone get a level each, the rest share where they allow."""
    levels = [[net] for net in keep_alone]
    rest = sorted((net for net in spans if net not in keep_alone), key=lambda net: spans[net][0])
    shared = []
    for net in rest:
        for level in shared:
            if spans[level[-1]][1] + SPAN_GAP <= spans[net][0]:
                level.append(net)
                break
        else:
            shared.append([net])
    return levels + shared


def build(out):
    b = Builder("halec_clkgen")
    library = {cell.name: cell for cell in gdstk.read_gds(str(LIBRARY / "gds" / "sky130_fd_sc_hd.gds")).cells}
    lef = (LIBRARY / "lef" / "sky130_fd_sc_hd.lef").read_text()

    # row: taps and kit cells from x = 0, each pin given its access point
    risers = []
    x = 0.0
    last = -1e9
    order = []
    for index, entry in enumerate(CELLS):
        if index % TAP_EVERY == 0:
            order.append(None)
        order.append(entry)
    order.append(None)
    taps = []
    for entry in order:
        if entry is None:
            while x + SITE / 2 - last < RISER_PITCH:
                x = snap(x + SITE)
            last = x + SITE / 2
            b.add_cell(library[PREFIX + TAP])
            b.top.add(gdstk.Reference(library[PREFIX + TAP], (x, 0)))
            taps.append(x)
            x = snap(x + SITE)
            continue
        name, cell, nets = entry
        width, pins = read_macro(lef, cell)
        for _ in range(4):
            windows = {pin: [(x + x0, x + x1, y) for x0, x1, y in access_windows(pins[pin])] for pin in nets}
            points = assign_access(windows, last)
            if points is not None:
                break
            x = snap(x + SITE)
        else:
            raise RuntimeError(f"{name}: its pins leave no room for a riser each")
        b.add_cell(library[PREFIX + cell])
        b.top.add(gdstk.Reference(library[PREFIX + cell], (x, 0)))
        for pin, (px, py) in points.items():
            b.square("mcon", px, py, MCON)
            b.rect("m1", px - PAD[0] / 2, py - PAD[1] / 2, px + PAD[0] / 2, py + PAD[1] / 2)
            b.square("via1", px, py, 0.15)
            b.rect("m2", px - PAD[0] / 2, py - PAD[1] / 2, px + PAD[0] / 2, py + PAD[1] / 2)
            risers.append((nets[pin], px, py))
        last = max(px for px, _ in points.values())
        x = snap(x + width)
    row_end = x

    # rails and one n-well over the whole row, so that cells spaced apart still share them
    b.rect("m1", 0, -RAIL / 2, row_end, RAIL / 2)
    b.rect("m1", 0, ROW_HEIGHT - RAIL / 2, row_end, ROW_HEIGHT + RAIL / 2)
    b.rect("nwell", -0.19, 1.305, row_end + 0.19, 2.91)

    # supplies reach the channel through the taps, vss and vdd by turns
    for index, tap in enumerate(taps):
        px = snap(tap + SITE / 2)
        net, py = ("vss", 0.0) if index % 2 == 0 else ("vdd", ROW_HEIGHT)
        b.square("via1", px, py, 0.15)
        b.rect("m2", px - PAD[0] / 2, py - PAD[1] / 2, px + PAD[0] / 2, py + PAD[1] / 2)
        risers.append((net, px, py))

    # delay devices right of the row, their terminals rising like the pins
    x = row_end + DEVICE_GAP
    device_top = ROW_HEIGHT
    for name, kind, w, l, drain, gate, source, body in DEVICES:
        device = mos(kind, w, l)
        placed = b.place(device, x, 0.0)
        terminals = [(placed["g"][0], gate), (placed["sd"][0], source), (placed["sd"][1], drain),
                     (placed["b"][0], body)]
        for shape, net in terminals:
            px, py = snap(shape.xc), snap(shape.y1 - PAD[1] / 2)
            b.rect("m1", px - PAD[0] / 2, py - PAD[1] / 2, px + PAD[0] / 2, py + PAD[1] / 2)
            b.square("via1", px, py, 0.15)
            b.rect("m2", px - PAD[0] / 2, py - PAD[1] / 2, px + PAD[0] / 2, py + PAD[1] / 2)
            risers.append((net, px, py))
        device_top = max(device_top, placed.box.y1)
        x = placed.box.x1 + DEVICE_GAP
    right = x

    # capacitors above the channel, past every riser: top plate by metal4 to the left, bottom plate by via2 down
    drops = []
    cap = mim(CAP_SIDE, CAP_SIDE)
    cap_x = right
    for name, top_net, bottom_net in CAPACITORS:
        drops.append((cap_x, top_net, bottom_net))
        cap_x += cap.box.width + 4.0

    # channel: one level for each port, shared levels for the rest
    spans = {}
    for net, px, _ in risers:
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    cap_points = []
    for left, top_net, bottom_net in drops:
        top_x = snap(left)
        bottom_x = snap(left + 1.5 + cap.box.width - 0.6)
        cap_points.append((top_x, bottom_x))
        for net, px in ((top_net, top_x), (bottom_net, bottom_x)):
            low, high = spans[net]
            spans[net] = (min(low, px), max(high, px))
    edge = -1.0
    for net in PORTS:
        spans[net] = (edge, spans[net][1])
    levels = pack(spans, keep_alone=PORTS)
    base = snap(device_top + CHANNEL_CLEAR)
    track_y = {}
    for index, level in enumerate(levels):
        for net in level:
            track_y[net] = snap(base + index * TRACK_PITCH)
    for net, (low, high) in spans.items():
        y = track_y[net]
        b.rect("m3", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
    for net, px, py in risers:
        via2(b, px, track_y[net])
        b.rect("m2", px - RISER / 2, py, px + RISER / 2, track_y[net])

    # capacitors and their drops
    cap_y = snap(base + len(levels) * TRACK_PITCH + 1.5)
    for (left, top_net, bottom_net), (top_x, bottom_x) in zip(drops, cap_points):
        placed = b.place(cap, left + 1.5, cap_y)
        plate = placed["bottom"][0]
        top = placed["top"][0]
        b.rect("m4", top_x - 0.3, top.yc - 0.3, top.x0 + 0.5, top.yc + 0.3)
        b.via3(top_x, top.yc)
        via2(b, top_x, top.yc)
        b.square("m3", top_x, top.yc, 0.5)
        b.rect("m2", top_x - RISER / 2, track_y[top_net], top_x + RISER / 2, top.yc)
        via2(b, top_x, track_y[top_net])
        py = snap(plate.y0 + 0.4)
        via2(b, bottom_x, py)
        b.rect("m2", bottom_x - RISER / 2, track_y[bottom_net], bottom_x + RISER / 2, py)
        via2(b, bottom_x, track_y[bottom_net])

    for net in PORTS:
        b.label(net, "m3", edge + 0.2, track_y[net])

    b.write(out)
    box = b.box()
    print(f"halec_clkgen: {box.width:.1f} x {box.height:.1f} um")


def via2(b, x, y):
    b.square("via2", x, y, 0.2)
    b.rect("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    b.square("m3", x, y, 0.33)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_clkgen.gds")
    build(parser.parse_args().out)

"""halec: the core, the bias, the clock generator, the en filter, the sequencer and the en keeper as one macro."""

import argparse
import math
import re
from pathlib import Path

import gdstk

import devices as dev
from devices import (LI, LICON, MCON, MET1, MET2, MET3, MET4, MET5, NWELL, TAP, VIA1, VIA2, VIA3, VIA4, Rect, label,
                     rect, via_array)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
SPICE = ROOT / "spice"
SEQ_SPICE = ROOT / "build" / "spice" / "halec_seq.spice"

METALS = {layer[0]: layer for layer in (MET1, MET2, MET3, MET4, MET5)}
PSDM = (94, 20)
BOUNDARY = (235, 4)

# Room kept for a block whose GDS is not built (width, height), so that the floorplan can be drawn without it; a
# built block takes its own size.
SLOTS = {"halec_bias": (150.0, 150.0), "halec_deglitch": (100.0, 60.0), "halec_clkgen": (100.0, 60.0)}
DIGITAL = ["halec_deglitch", "keeper", "halec_seq", "halec_clkgen"]
# The clock generator's ports leave its left edge; it is turned so that they face the channel below.
TURNED = {"halec_clkgen"}

LINE = 0.5          # metal2 tracks
STUB = 0.3          # metal3 stubs, as narrow as the rule allows: the clock generator's ports are 0.7 um apart
METAL3_SPACE = 0.3
PITCH = 1.2
GAP = 3.0           # between blocks, lanes and straps
RING_EDGE = 0.5
RING_WIDTH = 4.0
RING_GAP = 2.0
STRAP_WIDTH = 3.0

# C0, the channel under the blocks, from the top down: the bias lines nearest the core, then the digital lines.
# The phases climb a lane beside the core into C1, the channel over it, and enter the core from the left.
TRACKS = ["vcm_in", "vcm_out", "ib_tail", "ib_pcas", "ib_sink", "ib_ncas", "ib_stage2", "ib_cmfb", "bias_en_b",
          "rst_sum", "bias_en", "dem1", "dem1_b", "dem2", "dem2_b", "phi1", "phi1_b", "phi2", "phi2_b", "chop_en",
          "en_clean", "en", "clk_ref", "clk_chop", "ready"]
PHASES = ["phi1", "phi1_b", "phi2", "phi2_b"]
BOTTOM_PINS = {"en": "halec_deglitch", "clk_chop": "halec_clkgen", "clk_ref": "halec_seq", "ready": "halec_seq"}
TOP_PINS = ["inp", "inn", "outp", "outn"]

# The digital blocks sit inside a p-tap ring tied to vss, this far from it.
GUARD_WIDTH = 0.8
GUARD_CLEAR = 2.5
GUARD_TIE_PITCH = 6.0

# The stock flow's sky130hd placement site and metal3 tracks (offset and pitch, the same in x and y). The outline is
# a whole number of sites and of metal3 pitches, so that every pin centre on a track stays on one in any flip.
SITE = (0.46, 2.72)
METAL3_TRACK = (0.34, 0.68)
PIN_LENGTH = 2.04
PIN_SPACING = 3
PIN = 16


def cut(cell, via, x, y, along="y"):
    """A cut centred on the 5 nm grid, so that it keeps its exact size."""
    dev.cut(cell, via, dev.snap(x), dev.snap(y), along)


def track_index(x):
    offset, pitch = METAL3_TRACK
    return round((x - offset) / pitch)


def track(index):
    offset, pitch = METAL3_TRACK
    return round(offset + index * pitch, 3)


def grid_up(length, pitch):
    """length rounded up to a whole number of pitch, in nm so that no rounding error creeps in."""
    step = round(pitch * 1000)
    return math.ceil(round(length * 1000) / step) * step / 1000


def pin(cell, metal, net, box):
    """A port: its pin-purpose shape over the drawn metal, and its label on both purposes."""
    rect(cell, (metal[0], PIN), box.x0, box.y0, box.x1, box.y1)
    label(cell, metal, net, box.xc, box.yc)
    cell.add(gdstk.Label(net, (dev.snap(box.xc), dev.snap(box.yc)), layer=metal[0], texttype=PIN))


# schematic
def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not match:
        raise RuntimeError(f"no subcircuit {name} in {path}")
    return [field for field in match[1].split() if "=" not in field]


def instance_nets():
    """{cell: {port: net}} for every block of spice/halec.spice."""
    text = re.sub(r"\n\+", " ", (SPICE / "halec.spice").read_text())
    nets = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or not fields[-1].startswith("halec_"):
            continue
        cell = fields[-1]
        source = SEQ_SPICE if cell == "halec_seq" else SPICE / f"{cell}.spice"
        ports = subckt_ports(source, cell)
        if len(ports) != len(fields) - 2:
            raise RuntimeError(f"{fields[0]} has {len(fields) - 2} nets, {cell} {len(ports)} ports")
        nets[cell] = dict(zip(ports, fields[1:-1]))
    return nets


# blocks
class Block:
    """A block's GDS: its cells, outline and ports (label point and the metal under it)."""

    def __init__(self, name, path):
        library = gdstk.read_gds(str(path))
        self.name = name
        self.cells = library.cells
        self.cell = next(cell for cell in library.cells if cell.name == name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.bbox = Rect(x0, y0, x1, y1)
        flat = self.cell.copy(f"{name}_ports").flatten()
        self.ports = {}
        for text in self.cell.labels:
            if text.layer not in METALS or text.texttype != 5:
                continue
            metal = METALS[text.layer]
            shapes = [polygon for polygon in flat.polygons
                      if (polygon.layer, polygon.datatype) == metal and polygon.contain(text.origin)]
            if not shapes:
                raise RuntimeError(f"{name}: label {text.text} lies on no {metal} shape")
            self.ports.setdefault(text.text, []).append((metal, text.origin))


class Placed:
    """A block placed with its outline's lower left corner at (left, bottom), turned a quarter anticlockwise if
    asked, which brings ports on its left edge to its bottom edge."""

    def __init__(self, top, block, left, bottom, turned=False):
        self.block, self.turned = block, turned
        box = self.turn(block.bbox)
        self.dx, self.dy = dev.snap(left - box.x0), dev.snap(bottom - box.y0)
        top.add(gdstk.Reference(block.cell, (self.dx, self.dy), rotation=math.pi / 2 if turned else 0))
        self.bbox = box.moved(self.dx, self.dy)

    def point(self, x, y):
        return (-y, x) if self.turned else (x, y)

    def turn(self, box):
        (x0, y0), (x1, y1) = self.point(box.x0, box.y0), self.point(box.x1, box.y1)
        return Rect(x0, y0, x1, y1)

    def ports(self):
        for name, entries in self.block.ports.items():
            for metal, (x, y) in entries:
                x, y = self.point(x, y)
                yield name, metal, x + self.dx, y + self.dy

    def side(self, x, y):
        box = self.bbox
        distances = {"bottom": y - box.y0, "top": box.y1 - y, "left": x - box.x0, "right": box.x1 - x}
        return next((side for side, distance in distances.items() if distance < 1.0), "inside")


class Keeper:
    """The weak pull-down on en: an inverter of two minimum devices and a long NMOS keeper, in one row."""

    def __init__(self):
        self.cell = gdstk.Cell("halec_en_keeper")
        nfet = dev.mos_single("nfet_01v8", 0.42, 1, guard_metal="bottom")
        keep = dev.mos_single("nfet_01v8", 0.42, 8, guard_metal="bottom")
        pfet = dev.mos_single("pfet_01v8", 0.42, 1, guard_metal="bottom")
        x = 0.0
        placed = []
        for device in (nfet, keep, pfet):
            placed.append(device.place(self.cell, dev.snap(x - device.box.x0), dev.snap(-device.box.y0)))
            x += device.box.width + 2.0
        inv_n, keeper, inv_p = placed
        p_box = inv_p["box"]
        rect(self.cell, NWELL, p_box.x0, p_box.y0, p_box.x1, p_box.y1)
        self.cells = [self.cell] + [device.cell for device in (nfet, keep, pfet)]

        # en and en_b on metal3 above the row
        row_top = max(p["box"].y1 for p in placed)
        bus = {"en_b": row_top + 1.0, "en": row_top + 1.0 + PITCH}
        left, right = placed[0]["box"].x0, placed[-1]["box"].x1
        for y in bus.values():
            rect(self.cell, MET3, left, y - LINE / 2, right, y + LINE / 2)

        def up(point_x, point_y, net):
            cut(self.cell, VIA1, point_x, point_y)
            rect(self.cell, MET2, point_x - 0.14, point_y - 0.1, point_x + 0.14, bus[net] + 0.1)
            cut(self.cell, VIA2, point_x, bus[net])

        def down(terminals, strip):
            guard = terminals["guard"]
            y_via = strip.y0 + 0.16
            cut(self.cell, VIA1, strip.xc, y_via)
            cut(self.cell, VIA1, strip.xc, guard.yc, along="x")
            rect(self.cell, MET2, strip.xc - 0.14, guard.yc - 0.1, strip.xc + 0.14, y_via + 0.1)

        # The generator's gate pads are under the metal1 minimum area (met1.6), so the top one is lengthened.
        for terminals, gate, drain in ((inv_n, "en", "en_b"), (keeper, "en_b", "en"), (inv_p, "en", "en_b")):
            pad = terminals["gate_top"]
            rect(self.cell, MET1, pad.x0, pad.y0, pad.x1, pad.y0 + 0.32)
            up(pad.xc, pad.y0 + 0.16, gate)
            strip = terminals["drain"]
            up(strip.xc, strip.y1 - 0.16, drain)
            down(terminals, terminals["source"])

        # ports on the bottom edge: en from its bus, vss and vdd from the guard rings
        bottom = min(p["box"].y0 for p in placed) - 1.0
        en_x = left - 1.0
        rect(self.cell, MET3, en_x - STUB / 2, bottom, en_x + STUB / 2, bus["en"] + LINE / 2)
        rect(self.cell, MET3, en_x - STUB / 2, bus["en"] - LINE / 2, left, bus["en"] + LINE / 2)
        ports = {"en": [(MET3, (en_x, bottom + 0.3))]}
        for terminals, net in ((inv_n, "vss"), (inv_p, "vdd")):
            guard = terminals["guard"]
            x = guard.x1 - 0.5
            cut(self.cell, VIA1, x, guard.yc, along="x")
            cut(self.cell, VIA2, x, guard.yc, along="x")
            rect(self.cell, MET3, x - STUB / 2, bottom, x + STUB / 2, guard.yc + 0.2)
            ports[net] = [(MET3, (x, bottom + 0.3))]
        rect(self.cell, MET1, inv_n["guard"].x0, inv_n["guard"].y0, keeper["guard"].x1, inv_n["guard"].y1)
        self.name = "keeper"
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.bbox = Rect(x0, min(y0, bottom), x1, y1)
        self.ports = ports


# drawing helpers
class Wiring:
    def __init__(self, top):
        self.top = top
        self.verticals = []   # metal3: (net, x, y0, y1)

    def h(self, layer, y, x0, x1, width=LINE):
        x0, x1 = sorted((x0, x1))
        rect(self.top, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def v3(self, net, x, y0, y1, width=STUB):
        y0, y1 = sorted((y0, y1))
        for other, ox, oy0, oy1 in self.verticals:
            if other != net and oy0 < y1 + 0.5 and y0 < oy1 + 0.5 and abs(ox - x) < width + METAL3_SPACE - 0.001:
                raise RuntimeError(f"metal3 of {net} at x = {x:.2f} runs into {other} at x = {ox:.2f}")
        self.verticals.append((net, x, y0, y1))
        rect(self.top, MET3, x - width / 2, y0 - 0.2, x + width / 2, y1 + 0.2)

    def free_x(self, desired, y0, y1, step=0.5):
        for offset in range(200):
            for x in (desired + offset * step, desired - offset * step):
                if all(not (oy0 < y1 + 0.5 and y0 < oy1 + 0.5 and abs(ox - x) < STUB + 0.6)
                       for _, ox, oy0, oy1 in self.verticals):
                    return x
        raise RuntimeError(f"no free column near x = {desired:.2f}")

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (2 to 5) at one point."""
        for via, level in ((VIA1, 1), (VIA2, 2), (VIA3, 3)):
            if low <= level < high:
                cut(self.top, via, x, y)
        if low <= 4 < high:
            via_array(self.top, VIA4, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def guard_ring(cell, box):
    """A p-tap ring with its contacts, local interconnect and metal1, inside box."""
    w = GUARD_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    for side in sides:
        rect(cell, TAP, side.x0, side.y0, side.x1, side.y1)
        rect(cell, PSDM, side.x0 - 0.125, side.y0 - 0.125, side.x1 + 0.125, side.y1 + 0.125)
        rect(cell, LI, side.x0, side.y0, side.x1, side.y1)
        rect(cell, MET1, side.x0, side.y0, side.x1, side.y1)
        horizontal = side.width > side.height
        length = side.width if horizontal else side.height
        for cut_layer, size, space in ((LICON, 0.17, 0.34), (MCON, 0.17, 0.34)):
            count = int((length - 2 * w) // (size + space))
            for index in range(count):
                along = w + index * (size + space)
                if horizontal:
                    x, y = side.x0 + along, side.yc - size / 2
                else:
                    x, y = side.xc - size / 2, side.y0 + along
                rect(cell, cut_layer, x, y, x + size, y + size)


def guard_ties(top, box, strap_x):
    """The guard ring tied to vss along its whole length: a metal4 overlay on every side, joined to the ring by via
    stacks every GUARD_TIE_PITCH where metal2 and metal3 are free, and to the vss strap that crosses the row.

    The vdd strap beside it crosses the row too, so the overlay is cut around it and metal5 jumpers carry vss over.
    """
    w = GUARD_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + w), Rect(box.x0, box.y1 - w, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + w, box.y1), Rect(box.x1 - w, box.y0, box.x1, box.y1)]
    half = STRAP_WIDTH / 2
    crossing = {net: [x for (_, strap_net), x in strap_x.items() if strap_net == net and box.x0 < x < box.x1]
                for net in ("vdd", "vss")}
    if crossing["vdd"] and not crossing["vss"]:
        raise RuntimeError("a vdd strap crosses the digital row without a vss strap beside it")
    gaps = [(x - half - 0.3, x + half + 0.3) for x in crossing["vdd"]]

    # metal4 overlay, cut around the vdd straps
    for side in sides:
        x = side.x0
        for gap0, gap1 in sorted(gaps) if side.width > side.height else []:
            rect(top, MET4, x, side.y0, gap0, side.y1)
            x = gap1
        rect(top, MET4, x, side.y0, side.x1, side.y1)

    # metal5 jumpers from the vss strap over the vdd strap onto the overlay beyond it
    for vdd_x in crossing["vdd"]:
        vss_x = min(crossing["vss"], key=lambda x: abs(x - vdd_x))
        landing = vdd_x + half + 0.5 if vss_x < vdd_x else vdd_x - half - 2.1
        for side in sides[:2]:
            y0, y1 = side.yc - 0.8, side.yc + 0.8
            via_array(top, VIA4, vss_x - half, y0, vss_x + half, y1)
            via_array(top, VIA4, landing, y0, landing + 1.6, y1)
            rect(top, MET5, min(vss_x - half, landing), y0, max(vss_x + half, landing + 1.6), y1)

    # via stacks wherever metal2 and metal3 leave room
    taken = [Rect(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in top.polygons
             if (polygon.layer, polygon.datatype) in (MET2, MET3)]
    keep_out = 0.4
    placed = []
    for side in sides:
        horizontal = side.width > side.height
        length = side.width if horizontal else side.height
        for index in range(int((length - w) // GUARD_TIE_PITCH) + 1):
            along = w / 2 + index * GUARD_TIE_PITCH
            x, y = (side.x0 + along, side.yc) if horizontal else (side.xc, side.y0 + along)
            tie = Rect(x - w / 2, y - w / 2, x + w / 2, y + w / 2)
            if any(tie.x0 - keep_out < other.x1 and other.x0 < tie.x1 + keep_out and tie.y0 - keep_out < other.y1
                   and other.y0 < tie.y1 + keep_out for other in taken):
                continue
            if any(tie.x0 - keep_out < gap1 and gap0 < tie.x1 + keep_out for gap0, gap1 in gaps):
                continue
            if any(abs(x - other_x) < 2 * w and abs(y - other_y) < 2 * w for other_x, other_y in placed):
                continue
            placed.append((x, y))
            for via in (VIA1, VIA2, VIA3):
                via_array(top, via, tie.x0, tie.y0, tie.x1, tie.y1)


def build():
    nets = instance_nets()
    top = gdstk.Cell("halec")
    wiring = Wiring(top)
    library_cells = []

    blocks = {}
    for name in ["halec_core", "halec_seq", *SLOTS]:
        path = GDS / f"{name}.gds"
        if path.is_file():
            blocks[name] = Block(name, path)
            library_cells += blocks[name].cells
        elif name not in SLOTS:
            raise RuntimeError(f"missing {path}")
    keeper = Keeper()
    library_cells += keeper.cells
    net_of = {name: nets[name] for name in blocks}
    net_of["keeper"] = {"en": "en", "vdd": "vdd", "vss": "vss"}
    blocks["keeper"] = keeper

    # rings and channel C0
    vss_ring = RING_EDGE
    vdd_ring = RING_EDGE + RING_WIDTH + RING_GAP
    inner = vdd_ring + RING_WIDTH
    used = [net for net in TRACKS if net in BOTTOM_PINS or any(net in net_of[name].values() for name in net_of)]
    track_y = {net: inner + GAP + (len(used) - 1 - index) * PITCH for index, net in enumerate(used)}
    row_y = max(track_y.values()) + LINE / 2 + GAP
    digital_y = row_y + GAP + GUARD_WIDTH + GUARD_CLEAR

    # left lane for the phases, the core, the phase lane beside it and a strap pair
    left_lane = {net: inner + GAP + index * PITCH for index, net in enumerate(PHASES)}
    core = Placed(top, blocks["halec_core"], max(left_lane.values()) + GAP, row_y)
    up_lane = {net: core.bbox.x1 + GAP + index * PITCH for index, net in enumerate(PHASES)}
    straps = [max(up_lane.values()) + GAP]
    x = straps[-1] + 2 * STRAP_WIDTH + GAP + GAP

    # bias, then the digital row inside its guard ring
    placed = {"halec_core": core}
    slot_boxes = {}
    width, height = SLOTS["halec_bias"] if "halec_bias" not in blocks else (blocks["halec_bias"].bbox.width,
                                                                           blocks["halec_bias"].bbox.height)
    slot_boxes["halec_bias"] = Rect(x, row_y, x + width, row_y + height)
    x += width + GAP
    straps.append(x)
    x += 2 * STRAP_WIDTH + GAP + GAP
    guard = [x, row_y + GAP]
    x += GUARD_WIDTH + GUARD_CLEAR
    for name in DIGITAL:
        if name in SLOTS and name not in blocks:
            width, height = SLOTS[name]
        elif name in TURNED:
            width, height = blocks[name].bbox.height, blocks[name].bbox.width
        else:
            width, height = blocks[name].bbox.width, blocks[name].bbox.height
        slot_boxes[name] = Rect(x, digital_y, x + width, digital_y + height)
        x += width + GAP
        if name == "halec_seq":
            straps.append(x)
            x += 2 * STRAP_WIDTH + GAP + GAP
    x += GUARD_CLEAR - GAP
    guard_top = max(box.y1 for box in slot_boxes.values() if box.y0 == digital_y) + GUARD_CLEAR + GUARD_WIDTH
    guard_box = Rect(guard[0], guard[1], x + GUARD_WIDTH, guard_top)
    guard_ring(top, guard_box)
    x += GUARD_WIDTH + GAP

    for name, box in slot_boxes.items():
        if name in blocks:
            placed[name] = Placed(top, blocks[name], box.x0, box.y0, turned=name in TURNED)

    # channel C1 over the core and the outline
    c1_y = {net: core.bbox.y1 + GAP + index * PITCH for index, net in enumerate(PHASES)}
    ring_top = max(c1_y.values()) + LINE / 2 + GAP
    steps = [math.lcm(round(SITE[index] * 1000), round(METAL3_TRACK[1] * 1000)) / 1000 for index in (0, 1)]
    macro = Rect(0, 0, grid_up(x + RING_WIDTH * 2 + RING_GAP + RING_EDGE, steps[0]),
                 grid_up(ring_top + 2 * RING_WIDTH + RING_GAP + RING_EDGE, steps[1]))
    rect(top, BOUNDARY, macro.x0, macro.y0, macro.x1, macro.y1)

    # supply rings: metal5 along the bottom and top, metal4 up the sides, via4 where they meet. The sides between
    # the metal5 bars are the supply pins, so that an integrator's metal5 grid lands on the macro at its left and
    # right edges only.
    ring_y = {}
    for net, offset in (("vss", vss_ring), ("vdd", vdd_ring)):
        box = Rect(offset, offset, macro.x1 - offset, macro.y1 - offset)
        bottom = Rect(box.x0, box.y0, box.x1, box.y0 + RING_WIDTH)
        top_bar = Rect(box.x0, box.y1 - RING_WIDTH, box.x1, box.y1)
        ring_y[net] = (bottom.yc, top_bar.yc)
        for bar in (bottom, top_bar):
            rect(top, MET5, bar.x0, bar.y0, bar.x1, bar.y1)
        for side_x in (box.x0, box.x1 - RING_WIDTH):
            rect(top, MET4, side_x, box.y0, side_x + RING_WIDTH, box.y1)
            pin(top, MET4, net, Rect(side_x, inner + GAP, side_x + RING_WIDTH, macro.y1 - inner - GAP))
            for bar in (bottom, top_bar):
                via_array(top, VIA4, side_x, bar.y0, side_x + RING_WIDTH, bar.y1)

    # straps: a vss and a vdd column of metal4 from ring to ring
    strap_x = {}
    for index, left in enumerate(straps):
        for net, x0 in (("vss", left), ("vdd", left + STRAP_WIDTH + GAP)):
            offset = vss_ring if net == "vss" else vdd_ring
            rect(top, MET4, x0, offset, x0 + STRAP_WIDTH, macro.y1 - offset)
            for y in ring_y[net]:
                via_array(top, VIA4, x0, y - RING_WIDTH / 2, x0 + STRAP_WIDTH, y + RING_WIDTH / 2)
            strap_x[(index, net)] = x0 + STRAP_WIDTH / 2

    # block ports
    track_ends = {net: [] for net in used}
    top_pins = []
    pins = {}
    for name, block in placed.items():
        for port, metal, px, py in block.ports():
            net = net_of[name].get(port)
            if net is None:
                raise RuntimeError(f"{name} labels {port}, which halec.spice does not connect")
            side = block.side(px, py)
            if metal == MET5 and net in ("vdd", "vss"):
                continue
            if side == "inside" and net in ("sump", "sumn"):
                continue
            if side == "top":
                if net not in TOP_PINS:
                    raise RuntimeError(f"{name} has {port} on its top edge")
                top_pins.append((px, py, net))
                continue
            if side == "left" and net in PHASES:
                continue
            if side != "bottom":
                raise RuntimeError(f"{name}: port {port} is on its {side} side, not its bottom edge")
            if metal == MET2:
                cut(top, VIA2, px, py)
            elif metal != MET3:
                raise RuntimeError(f"{name}: port {port} is on {metal}, not metal2 or metal3")
            if net in ("vdd", "vss"):
                y = ring_y[net][0]
                wiring.v3(net, px, y, py)
                wiring.stack(px, y, 3, 5)
                continue
            wiring.v3(net, px, track_y[net], py)
            cut(top, VIA2, px, track_y[net], along="x")
            track_ends[net].append(px)

    # analog pins: each column jogs onto a metal3 track below the top edge, PIN_SPACING tracks from its neighbour
    jog_y = macro.y1 - PIN_LENGTH - 1.0
    previous = None
    for px, py, net in sorted(top_pins):
        index = track_index(px) if previous is None else max(track_index(px), previous + PIN_SPACING)
        x = track(index)
        wiring.v3(net, px, py, jog_y)
        wiring.h(MET3, jog_y, px, x, width=0.4)
        wiring.v3(net, x, jog_y, macro.y1 - 0.2)
        pin(top, MET3, net, Rect(x - STUB / 2, macro.y1 - PIN_LENGTH, x + STUB / 2, macro.y1))
        pins[net] = (x, macro.y1)
        previous = index

    # the core's phases: C0 to the lane beside the core, up to C1, over the core and down its left side
    for net in PHASES:
        port_y = [py for port, metal, px, py in core.ports() if net_of["halec_core"].get(port) == net]
        core_x = [px for port, metal, px, py in core.ports() if net_of["halec_core"].get(port) == net][0]
        wiring.v3(net, up_lane[net], track_y[net], c1_y[net])
        cut(top, VIA2, up_lane[net], track_y[net], along="x")
        cut(top, VIA2, up_lane[net], c1_y[net], along="x")
        track_ends[net].append(up_lane[net])
        wiring.h(MET2, c1_y[net], left_lane[net], up_lane[net])
        wiring.v3(net, left_lane[net], port_y[0], c1_y[net])
        cut(top, VIA2, left_lane[net], c1_y[net], along="x")
        cut(top, VIA2, left_lane[net], port_y[0], along="x")
        wiring.h(MET2, port_y[0], left_lane[net], core_x, width=0.3)

    # digital pins on the bottom edge, each beside the block port it feeds or at the left of its block's slot
    for net, block in BOTTOM_PINS.items():
        desired = max(track_ends[net]) + 1.5 if track_ends[net] else slot_boxes[block].x0 + 2.0
        px = track(track_index(wiring.free_x(track(track_index(desired)), 0, track_y[net], step=METAL3_TRACK[1])))
        wiring.v3(net, px, 0.2, track_y[net])
        cut(top, VIA2, px, track_y[net], along="x")
        track_ends[net].append(px)
        pin(top, MET3, net, Rect(px - STUB / 2, 0, px + STUB / 2, PIN_LENGTH))
        pins[net] = (px, 0.0)

    for net, xs in track_ends.items():
        if len(xs) > 1:
            wiring.h(MET2, track_y[net], min(xs), max(xs))

    # sequencer supply: its metal5 straps run right onto the strap pair beside it
    if "halec_seq" in placed:
        seq = placed["halec_seq"]
        pair = straps.index(min(s for s in straps if s > seq.bbox.x1))
        labelled = {round(py, 2): net for net, metal, px, py in seq.ports() if metal == MET5}
        pitch = 2 * abs(min(labelled) - max(labelled))
        for polygon in seq.block.cell.polygons:
            if (polygon.layer, polygon.datatype) != MET5:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            cy = (y0 + y1) / 2 + seq.dy
            net = next(labelled[key] for key in labelled if abs((cy - key) / pitch - round((cy - key) / pitch)) < 0.01)
            target = strap_x[(pair, net)]
            other = strap_x[(pair, "vdd" if net == "vss" else "vss")]
            rect(top, MET5, x1 + seq.dx - 0.5, y0 + seq.dy, max(target, other) + STRAP_WIDTH / 2, y1 + seq.dy)
            via_array(top, VIA4, target - STRAP_WIDTH / 2, y0 + seq.dy, target + STRAP_WIDTH / 2, y1 + seq.dy)

    # guard ring to vss at its lower left corner
    gx, gy = guard_box.x0 + GUARD_WIDTH / 2 + 1.0, guard_box.y0 + GUARD_WIDTH / 2
    gx = wiring.free_x(gx, ring_y["vss"][0], gy)
    cut(top, VIA1, gx, gy, along="x")
    cut(top, VIA2, gx, gy, along="x")
    wiring.v3("vss", gx, ring_y["vss"][0], gy)
    wiring.stack(gx, ring_y["vss"][0], 3, 5)
    guard_ties(top, guard_box, strap_x)

    return top, library_cells, macro, placed, slot_boxes, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default=str(GDS / "halec.gds"))
    args = parser.parse_args()
    top, cells, macro, placed, slots, pins = build()
    library = gdstk.Library("halec")
    library.add(top)
    names = {"halec"}
    for cell in cells:
        if cell.name not in names:
            names.add(cell.name)
            library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    missing = [name for name in SLOTS if name not in placed]
    print(f"halec: {macro.width:.1f} x {macro.height:.1f} um, {len(pins)} signal pins"
          + (f", slots left empty for {', '.join(missing)}" if missing else ""))


if __name__ == "__main__":
    main()

"""Kit devices for the HALEC layout scripts, drawn by Magic's sky130 generators, placed and wired with gdstk."""

import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

GRID = 0.005

# GDS layers of sky130
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# layers by name, as the row builder takes them
LAYER = {"nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "polyres": POLYRES, "licon": LICON, "li": LI,
         "mcon": MCON, "m1": MET1, "via1": VIA1, "m2": MET2, "via2": VIA2, "m3": MET3, "via3": VIA3, "m4": MET4,
         "via4": VIA4, "m5": MET5, "capm": CAPM, "boundary": (235, 4)}

# via sizes, their spacing and the enclosure each metal needs (um)
VIAS = {
    VIA1: dict(size=0.15, space=0.17, below=(MET1, 0.085), above=(MET2, 0.085)),
    VIA2: dict(size=0.20, space=0.20, below=(MET2, 0.085), above=(MET3, 0.065)),
    VIA3: dict(size=0.20, space=0.20, below=(MET3, 0.09), above=(MET4, 0.065)),
    VIA4: dict(size=0.80, space=0.80, below=(MET4, 0.19), above=(MET5, 0.31)),
}

# single cuts: size, then (metal, enclosure across, enclosure along) below and above
CUTS = {
    VIA1: (0.15, (MET1, 0.055, 0.085), (MET2, 0.055, 0.085)),
    VIA2: (0.20, (MET2, 0.04, 0.085), (MET3, 0.065, 0.065)),
    VIA3: (0.20, (MET3, 0.06, 0.09), (MET4, 0.065, 0.065)),
}

# wiring pitches of the row builder
TRACK = 0.32
TRACK_PITCH = 0.7
COLUMN = 0.4
COLUMN_PITCH = 1.0
ESCAPE = 0.23


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Rect:
    """An axis-aligned rectangle in um, its corners sorted."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self):
        return Rect(-self.x1, self.y0, -self.x0, self.y1)

    def __repr__(self):
        return f"Rect({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


# drawing straight into a cell

def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle snapped to the 5 nm grid."""
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via_array(cell, via, x0, y0, x1, y1):
    """Fill a region with cuts of one via layer and cover it with both metals."""
    rule = VIAS[via]
    size, space = rule["size"], rule["space"]
    margin = max(rule["below"][1], rule["above"][1])
    nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    start_x = (x0 + x1 - span_x) / 2
    start_y = (y0 + y1 - span_y) / 2
    for i in range(nx):
        for j in range(ny):
            vx = start_x + i * (size + space)
            vy = start_y + j * (size + space)
            rect(cell, via, vx, vy, vx + size, vy + size)
    for metal, enclosure in (rule["below"], rule["above"]):
        rect(cell, metal,
             min(x0, start_x - enclosure), min(y0, start_y - enclosure),
             max(x1, start_x + span_x + enclosure), max(y1, start_y + span_y + enclosure))


def cut(cell, via, x, y, along="y"):
    """One via centred at (x, y) with the least enclosure, the longer one along a wire."""
    size, *metals = CUTS[via]
    half = size / 2
    rect(cell, via, x - half, y - half, x + half, y + half)
    for metal, across, extra in metals:
        ex, ey = (half + across, half + extra) if along == "y" else (half + extra, half + across)
        rect(cell, metal, x - ex, y - ey, x + ex, y + ey)


def label(cell, metal, text, x, y):
    layer, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


# Magic's generators

def magic_cell(name, body):
    """Draw cell name in Magic by the Tcl body, or take it from the cache, and read it into gdstk."""
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{name}.gds"
    if not path.exists():
        part = path.with_suffix(".gds.part")
        with tempfile.TemporaryDirectory(dir=CACHE) as folder:
            tcl = Path(folder) / "draw.tcl"
            tcl.write_text(f"load {name}\n{body}\ngds write {part}\nquit -noprompt\n")
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                                    cwd=folder, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not part.exists():
            raise RuntimeError(f"Magic could not draw {name}:\n{result.stdout}\n{result.stderr}")
        part.rename(path)
    return next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)


def generate(name, generator, params):
    """One device from the kit's generator sky130_fd_pr__<generator> with the given parameters."""
    settings = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
    return magic_cell(name, f"box 0 0 0 0\nset p [sky130::sky130_fd_pr__{generator}_defaults]\n{settings}\n"
                            f"sky130::sky130_fd_pr__{generator}_draw $p")


def _rects(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(x0, y0, x1, y1))
    return found


def _number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


class Device:
    """A generated device cell and where its terminals are, in the cell's own coordinates.

    A terminal is one Rect or a list of them.
    """

    def __init__(self, name, cell, terminals):
        self.name = name
        self.cell = cell
        self.terminals = terminals
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = Rect(x0, y0, x1, y1)

    def place(self, parent, x, y, mirror=False):
        """Place the cell's origin at (x, y); mirror flips it left to right. Returns its terminals there."""
        parent.add(gdstk.Reference(self.cell, (x, y), rotation=3.141592653589793 if mirror else 0,
                                   x_reflection=mirror))
        placed = {}
        for key, value in self.terminals.items():
            shapes = value if isinstance(value, list) else [value]
            moved = [(s.mirrored_x() if mirror else s).moved(x, y) for s in shapes]
            placed[key] = moved if isinstance(value, list) else moved[0]
        box = self.box.mirrored_x() if mirror else self.box
        placed["box"] = box.moved(x, y)
        return placed


def mos_single(kind, w, l, guard_metal="bottom"):
    """One-finger MOSFET whose guard ring carries metal on its bottom or top side.

    Terminals: source and drain (metal1 strips), gate_top and gate_bottom (metal1 pads), guard (metal1 on the ring).
    """
    name = f"halec_gen_{kind}_w{_number(w)}_l{_number(l)}"
    params = {"w": w, "l": l, "nf": 1}
    params["viagb" if guard_metal == "bottom" else "viagt"] = 100
    cell = generate(name, kind, params)
    metal1 = _rects(cell, MET1)
    strips = sorted([r for r in metal1 if abs(r.height - w) < 0.01], key=lambda r: r.xc)
    if len(strips) != 2:
        raise RuntimeError(f"{name}: expected two diffusion strips, found {len(strips)}")
    guard = max(metal1, key=lambda r: r.width)
    pads = [r for r in metal1 if r not in strips and r is not guard]
    gate_top = max(pads, key=lambda r: r.yc)
    gate_bottom = min(pads, key=lambda r: r.yc)
    return Device(name, cell, {"source": strips[0], "drain": strips[1], "gate_top": gate_top,
                               "gate_bottom": gate_bottom, "guard": guard})


def mos(kind, w, l, nf=1, gate="top"):
    """A MOSFET with nf fingers of width w, gate contacts on one side, guard ring with metal on its sides.

    Terminals: g (gate pads), sd (diffusion stripes, left to right), b (guard ring sides).
    """
    flip = "" if gate == "top" else "_gb"
    name = f"ota_{kind}_w{_number(w)}_l{_number(l)}_nf{nf}{flip}"
    params = {"w": w, "l": l, "nf": nf, "topc": int(gate == "top"), "botc": int(gate != "top"), "guard": 1,
              "viagl": 100, "viagr": 100, "viagt": 0, "viagb": 0}
    cell = generate(name, kind, params)
    diff = _rects(cell, DIFF)[0]
    gates, stripes, ring = [], [], []
    for shape in _rects(cell, MET1):
        if shape.x1 < diff.x0 or shape.x0 > diff.x1:
            ring.append(shape)
        elif shape.y0 > diff.y1 or shape.y1 < diff.y0:
            gates.append(shape)
        else:
            stripes.append(shape)
    terminals = {"g": sorted(gates, key=lambda r: r.x0),
                 "sd": sorted(stripes, key=lambda r: r.x0),
                 "b": sorted(ring, key=lambda r: r.x0)}
    if len(terminals["sd"]) != nf + 1 or len(terminals["g"]) != nf or len(ring) != 2:
        raise RuntimeError(f"unexpected terminals in {name}: {terminals}")
    return Device(name, cell, terminals)


def res_high_po(width, l, nx=1):
    """A row of nx poly resistor stripes of the kit width 'width' (0p35, 1p41, ...), each l long, ends not joined.

    Terminals: top and bottom (end pads, left to right), b (guard ring sides).
    """
    name = f"ota_res_high_po_{width}_l{_number(l)}_nx{nx}"
    params = {"l": l, "nx": nx, "guard": 1, "viagl": 100, "viagr": 100, "viagt": 0, "viagb": 0}
    cell = generate(name, f"res_high_po_{width}", params)
    bodies = _rects(cell, POLYRES)
    left = min(r.x0 for r in bodies)
    right = max(r.x1 for r in bodies)
    top, bottom, ring = [], [], []
    for shape in _rects(cell, MET1):
        if shape.x1 < left or shape.x0 > right:
            ring.append(shape)
        elif shape.yc > 0:
            top.append(shape)
        else:
            bottom.append(shape)
    terminals = {"top": sorted(top, key=lambda r: r.x0),
                 "bottom": sorted(bottom, key=lambda r: r.x0),
                 "b": sorted(ring, key=lambda r: r.x0)}
    if len(top) != nx or len(bottom) != nx or len(ring) != 2:
        raise RuntimeError(f"unexpected terminals in {name}: {terminals}")
    return Device(name, cell, terminals)


def mim(w, l):
    """One cap_mim_m3_1 as the generator draws it.

    Terminals: top (metal4 plate), bottom (metal3 plate), strap (metal4 on the bottom plate).
    """
    name = f"ota_cap_mim_m3_1_w{_number(w)}_l{_number(l)}"
    cell = generate(name, "cap_mim_m3_1", {"w": w, "l": l})
    plates = sorted(_rects(cell, MET4), key=lambda r: r.width)
    terminals = {"bottom": _rects(cell, MET3), "strap": [plates[0]], "top": [plates[-1]]}
    return Device(name, cell, terminals)


def mim_unit(w, l, margin=0.2):
    """cap_mim_m3_1 array unit centred on its capm. Terminals: capm, top (metal4 over capm), plate (metal3).

    The generator's bottom-plate contact (a metal4 strip on a widened plate) is taken off and the
    plate trimmed to the capm plus margin. The array joins its plates in metal3, and the strip beside
    each top plate added about 0.8 fF to every Cin unit but not to Cfb, 0.4 % of gain.
    """
    name = f"halec_gen_mim_w{_number(w)}_l{_number(l)}"
    drawn = generate(name, "cap_mim_m3_1", {"w": w, "l": l})
    capm = _rects(drawn, CAPM)[0]
    cell = gdstk.Cell(f"{name}_unit")
    for polygon in drawn.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == MET3 or layer not in (CAPM, VIA3, MET4):
            continue
        if x0 < capm.x0 or x1 > capm.x1:
            continue
        cell.add(polygon.copy().translate(-capm.xc, -capm.yc))
    capm = capm.moved(-capm.xc, -capm.yc)
    rect(cell, MET3, capm.x0 - margin, capm.y0 - margin, capm.x1 + margin, capm.y1 + margin)
    top = max(_rects(cell, MET4), key=lambda r: r.width * r.height)
    plate = Rect(capm.x0 - margin, capm.y0 - margin, capm.x1 + margin, capm.y1 + margin)
    return Device(cell.name, cell, {"capm": capm, "top": top, "plate": plate})


# rows of devices joined by channels of metal2 tracks and metal3 columns

class Placed:
    def __init__(self, device, dx, dy):
        self.device = device
        self.box = device.box.moved(dx, dy)
        self.terminals = {key: [r.moved(dx, dy) for r in rects] for key, rects in device.terminals.items()}

    def __getitem__(self, key):
        return self.terminals[key]


class Builder:
    """The top cell of one block: device references, wires, vias and port labels, layers by name."""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.cells = {}

    def add_cell(self, cell):
        """Add a cell and the cells it references to the library, each once."""
        for member in [cell, *cell.dependencies(True)]:
            if member.name not in self.cells:
                self.cells[member.name] = member
                self.library.add(member)

    def place(self, device, x, y):
        """Places a device with the lower-left corner of its bounding box at (x, y)."""
        self.add_cell(device.cell)
        dx = snap(x - device.box.x0)
        dy = snap(y - device.box.y0)
        self.top.add(gdstk.Reference(device.cell, (dx, dy)))
        return Placed(device, dx, dy)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("m1", x, y, 0.32)
        self.square("m2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m2", x, y, 0.4)
        self.square("m3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("m3", x, y, 0.4)
        self.square("m4", x, y, 0.4)

    def label(self, text, layer, x, y):
        label(self.top, LAYER[layer], text, x, y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    def box(self):
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return Rect(x0, y0, x1, y1)

    def keep_outline(self, outline):
        """Draws the boundary at the outline that the macro was floor-planned with, refusing a block that has
        outgrown it."""
        box = self.box()
        x0, y0, x1, y1 = outline
        if box.x0 < x0 - 1e-6 or box.y0 < y0 - 1e-6 or box.x1 > x1 + 1e-6 or box.y1 > y1 + 1e-6:
            raise RuntimeError(f"{self.top.name} spans ({box.x0:.2f}, {box.y0:.2f}) to ({box.x1:.2f}, {box.y1:.2f}), "
                               f"outside its outline {outline}")
        self.rect("boundary", x0, y0, x1, y1)


class Channel:
    """Metal2 tracks beside a device row, one a net, reached from the devices by metal1 escapes and via1.

    side "below" stacks the tracks downward from edge, "above" upward.
    """

    def __init__(self, builder, nets, edge, side):
        self.builder = builder
        self.side = side
        sign = -1 if side == "below" else 1
        self.y = {net: snap(edge + sign * (0.7 + index * TRACK_PITCH)) for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}
        self.pads = {net: [] for net in nets}
        self.far = snap(edge + sign * (0.7 + (len(nets) - 1) * TRACK_PITCH + 0.5))

    def connect(self, shape, net, width=ESCAPE):
        """Escapes from a terminal's metal1 to the net's track."""
        y = self.y[net]
        x = snap(shape.xc)
        half = min(width, shape.width) / 2
        if self.side == "below":
            self.builder.rect("m1", x - half, y, x + half, shape.y0 + 0.05)
        else:
            self.builder.rect("m1", x - half, shape.y1 - 0.05, x + half, y)
        self.builder.via1(x, y)
        self.span[net].append(x)
        self.pads[net].append(x)

    def reach(self, net, x):
        self.span[net].append(x)

    def finish(self):
        for net, xs in self.span.items():
            if not xs:
                continue
            y = self.y[net]
            self.builder.rect("m2", min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
            pads = sorted(set(self.pads[net]))
            for left, right in zip(pads, pads[1:]):
                if right - left < 0.32 + 0.3:
                    self.builder.rect("m1", left, y - 0.16, right, y + 0.16)


class Columns:
    """Vertical metal3 wires, one a net, joining the net's tracks in several channels."""

    def __init__(self, builder, x0, nets):
        self.builder = builder
        self.x = {net: snap(x0 + index * COLUMN_PITCH) for index, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}

    def join(self, channel, net):
        x = self.x[net]
        y = channel.y[net]
        channel.reach(net, x)
        self.builder.via2(x, y)
        self.ys[net].append(y)

    def reach(self, net, y):
        self.ys[net].append(y)

    def finish(self):
        for net, ys in self.ys.items():
            if not ys:
                continue
            x = self.x[net]
            self.builder.rect("m3", x - COLUMN / 2, min(ys) - 0.4, x + COLUMN / 2, max(ys) + 0.4)


def row(builder, devices, x, y, gap=0.6, align="center"):
    """Places devices left to right from x, centred on a common line (or bottom-aligned) at y."""
    placed = []
    height = max(device.box.height for device in devices)
    for device in devices:
        if align == "center":
            y0 = y + (height - device.box.height) / 2
        else:
            y0 = y
        placed.append(builder.place(device, x, y0))
        x = placed[-1].box.x1 + gap
    return placed


def well(builder, placed, margin=0.0):
    """Covers a group of PMOS devices with one n-well, so that their wells merge."""
    x0 = min(p.box.x0 for p in placed) - margin
    y0 = min(p.box.y0 for p in placed) - margin
    x1 = max(p.box.x1 for p in placed) + margin
    y1 = max(p.box.y1 for p in placed) + margin
    builder.rect("nwell", x0, y0, x1, y1)
    return Rect(x0, y0, x1, y1)


def wire_mos(device, top, bottom, gate, source, drain, body):
    """Gate pads up to the top channel; even stripes to the source, odd ones to the drain, and the ring to the body, down."""
    for pad in device["g"]:
        top.connect(pad, gate, width=0.3)
    for index, stripe in enumerate(device["sd"]):
        bottom.connect(stripe, source if index % 2 == 0 else drain)
    for ring in device["b"]:
        bottom.connect(ring, body)


def channel_depth(nets):
    return 0.7 + (len(nets) - 1) * TRACK_PITCH + 0.5

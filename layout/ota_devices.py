"""Device cells for the HALEC OTA layouts, drawn by Magic's sky130 generators and placed and wired with gdstk."""

import os
import pathlib
import subprocess
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "ota"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

GRID = 0.005

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "li": (67, 20),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "capm": (89, 44),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# wiring pitches
TRACK = 0.32
TRACK_PITCH = 0.7
COLUMN = 0.4
COLUMN_PITCH = 1.0
ESCAPE = 0.23


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Rect:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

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

    def __repr__(self):
        return f"Rect({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def _rects(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(x0, y0, x1, y1))
    return found


# generator runs

def _generate(name, generator, params):
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{name}.gds"
    if path.exists():
        return path
    settings = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
    script = f"""
load {name}
box 0 0 0 0
set p [sky130::sky130_fd_pr__{generator}_defaults]
{settings}
sky130::sky130_fd_pr__{generator}_draw $p
gds write {path}.part
quit -noprompt
"""
    with tempfile.TemporaryDirectory(dir=CACHE) as folder:
        tcl = pathlib.Path(folder) / "draw.tcl"
        tcl.write_text(script)
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(tcl)],
            cwd=folder, capture_output=True, text=True, timeout=300)
    part = pathlib.Path(f"{path}.part")
    if result.returncode != 0 or not part.exists():
        raise RuntimeError(f"Magic could not draw {name}:\n{result.stdout}\n{result.stderr}")
    part.rename(path)
    return path


def _load(name, path):
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return cells[name]


class Device:
    """One generator cell with its terminals in the cell's own coordinates."""

    def __init__(self, name, cell, terminals):
        self.name = name
        self.cell = cell
        self.terminals = terminals
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = Rect(x0, y0, x1, y1)


def _number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def mos(kind, w, l, nf=1, gate="top"):
    """A MOSFET with nf fingers of width w, gate contacts on one side, guard ring with metal on its sides.

    Terminals: g (gate pads), sd (diffusion stripes, left to right), b (guard ring sides).
    """
    flip = "" if gate == "top" else "_gb"
    name = f"ota_{kind}_w{_number(w)}_l{_number(l)}_nf{nf}{flip}"
    params = {"w": w, "l": l, "nf": nf, "topc": int(gate == "top"), "botc": int(gate != "top"), "guard": 1,
              "viagl": 100, "viagr": 100, "viagt": 0, "viagb": 0}
    cell = _load(name, _generate(name, kind, params))
    diff = _rects(cell, "diff")[0]
    gates, stripes, ring = [], [], []
    for rect in _rects(cell, "m1"):
        if rect.x1 < diff.x0 or rect.x0 > diff.x1:
            ring.append(rect)
        elif rect.y0 > diff.y1 or rect.y1 < diff.y0:
            gates.append(rect)
        else:
            stripes.append(rect)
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
    cell = _load(name, _generate(name, f"res_high_po_{width}", params))
    bodies = _rects(cell, "polyres")
    left = min(r.x0 for r in bodies)
    right = max(r.x1 for r in bodies)
    top, bottom, ring = [], [], []
    for rect in _rects(cell, "m1"):
        if rect.x1 < left or rect.x0 > right:
            ring.append(rect)
        elif rect.yc > 0:
            top.append(rect)
        else:
            bottom.append(rect)
    terminals = {"top": sorted(top, key=lambda r: r.x0),
                 "bottom": sorted(bottom, key=lambda r: r.x0),
                 "b": sorted(ring, key=lambda r: r.x0)}
    if len(top) != nx or len(bottom) != nx or len(ring) != 2:
        raise RuntimeError(f"unexpected terminals in {name}: {terminals}")
    return Device(name, cell, terminals)


def mim(w, l):
    """One cap_mim_m3_1 unit. Terminals: top (metal4 plate), bottom (metal3 plate), strap (metal4 on the bottom plate)."""
    name = f"ota_cap_mim_m3_1_w{_number(w)}_l{_number(l)}"
    cell = _load(name, _generate(name, "cap_mim_m3_1", {"w": w, "l": l}))
    plates = sorted(_rects(cell, "m4"), key=lambda r: r.width)
    terminals = {"bottom": _rects(cell, "m3"), "strap": [plates[0]], "top": [plates[-1]]}
    return Device(name, cell, terminals)


class Placed:
    def __init__(self, device, dx, dy):
        self.device = device
        self.box = device.box.moved(dx, dy)
        self.terminals = {key: [r.moved(dx, dy) for r in rects] for key, rects in device.terminals.items()}

    def __getitem__(self, key):
        return self.terminals[key]


class Builder:
    """The top cell of one block: device references, wires, vias and port labels."""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.cells = {}

    def place(self, device, x, y):
        """Places a device with the lower-left corner of its bounding box at (x, y)."""
        if device.name not in self.cells:
            self.cells[device.name] = device.cell
            self.library.add(device.cell)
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
        layer_number, texttype = LABEL[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def write(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    def box(self):
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return Rect(x0, y0, x1, y1)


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

    def connect(self, rect, net, width=ESCAPE):
        """Escapes from a terminal's metal1 to the net's track."""
        y = self.y[net]
        x = snap(rect.xc)
        half = min(width, rect.width) / 2
        if self.side == "below":
            self.builder.rect("m1", x - half, y, x + half, rect.y0 + 0.05)
        else:
            self.builder.rect("m1", x - half, rect.y1 - 0.05, x + half, y)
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

"""Kit devices for the HALEC layout scripts, drawn by Magic's generators and read into gdstk."""

import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# GDS layers of sky130
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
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

# via sizes, their spacing and the enclosure each metal needs (um)
VIAS = {
    VIA1: dict(size=0.15, space=0.17, below=(MET1, 0.085), above=(MET2, 0.085)),
    VIA2: dict(size=0.20, space=0.20, below=(MET2, 0.085), above=(MET3, 0.065)),
    VIA3: dict(size=0.20, space=0.20, below=(MET3, 0.09), above=(MET4, 0.065)),
    VIA4: dict(size=0.80, space=0.80, below=(MET4, 0.19), above=(MET5, 0.31)),
}


class Rect:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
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


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle snapped to the 5 nm grid."""
    snap = lambda v: round(v * 200) / 200
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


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


# single cuts: size, then (metal, enclosure across, enclosure along) below and above
CUTS = {
    VIA1: (0.15, (MET1, 0.055, 0.085), (MET2, 0.055, 0.085)),
    VIA2: (0.20, (MET2, 0.04, 0.085), (MET3, 0.065, 0.065)),
    VIA3: (0.20, (MET3, 0.06, 0.09), (MET4, 0.065, 0.065)),
}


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
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def _run_magic(tcl, workdir):
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl],
        cwd=workdir, capture_output=True, text=True, timeout=300)
    return result


def _generate(name, generator, params):
    """Draw one device with the kit's generator, or take it from the cache."""
    CACHE.mkdir(parents=True, exist_ok=True)
    gds = CACHE / f"{name}.gds"
    if not gds.exists():
        settings = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
        script = f"""
load {name}
set p [sky130::{generator}_defaults]
{settings}
sky130::{generator}_draw $p
gds write {gds}
quit -noprompt
"""
        with tempfile.TemporaryDirectory() as work:
            tcl = Path(work) / "draw.tcl"
            tcl.write_text(script)
            result = _run_magic(str(tcl), work)
        if not gds.exists():
            raise RuntimeError(f"Magic drew no {name}:\n{result.stdout}\n{result.stderr}")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    return cells[name]


def _rects(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(x0, y0, x1, y1))
    return found


def _tag(value):
    return f"{value:g}".replace(".", "p")


class Device:
    """A generated device cell and where its terminals are, in the cell's own coordinates."""

    def __init__(self, cell, terminals):
        self.cell = cell
        self.terminals = terminals
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = Rect(x0, y0, x1, y1)

    def place(self, parent, x, y, mirror=False):
        """Place the device at (x, y); mirror flips it left to right. Returns its terminals there."""
        parent.add(gdstk.Reference(self.cell, (x, y), rotation=3.141592653589793 if mirror else 0,
                                   x_reflection=mirror))
        placed = {}
        for key, value in self.terminals.items():
            shapes = value if isinstance(value, list) else [value]
            moved = [(s.mirrored_x() if mirror else s).moved(x, y) for s in shapes]
            placed[key] = moved if isinstance(value, list) else moved[0]
        bbox = self.bbox.mirrored_x() if mirror else self.bbox
        placed["bbox"] = bbox.moved(x, y)
        return placed


def mim(w, l, margin=0.2):
    """cap_mim_m3_1 unit centred on its capm. Terminals: capm, top (metal4 over capm), plate (metal3).

    The generator's bottom-plate contact (a metal4 strip on a widened plate) is taken off and the
    plate trimmed to the capm plus margin. The array joins its plates in metal3, and the strip beside
    each top plate added about 0.8 fF to every Cin unit but not to Cfb, 0.4 % of gain.
    """
    name = f"halec_gen_mim_w{_tag(w)}_l{_tag(l)}"
    drawn = _generate(name, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l})
    capm = _rects(drawn, CAPM)[0]
    cell = gdstk.Cell(f"{name}_unit")
    for polygon in drawn.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == MET3 or layer not in (CAPM, VIA3, MET4):
            continue
        if x0 < capm.x0 or x1 > capm.x1:
            continue
        cell.add(polygon.copy().translate(-capm.cx, -capm.cy))
    capm = capm.moved(-capm.cx, -capm.cy)
    rect(cell, MET3, capm.x0 - margin, capm.y0 - margin, capm.x1 + margin, capm.y1 + margin)
    top = max(_rects(cell, MET4), key=lambda r: r.width * r.height)
    plate = Rect(capm.x0 - margin, capm.y0 - margin, capm.x1 + margin, capm.y1 + margin)
    return Device(cell, {"capm": capm, "top": top, "plate": plate})


def mosfet(kind, w, l, guard_metal="bottom"):
    """One-finger MOSFET with its guard ring. Terminals: source and drain (metal1 strips),
    gate_top and gate_bottom (metal1 pads), guard (metal1 on one side of the ring)."""
    name = f"halec_gen_{kind}_w{_tag(w)}_l{_tag(l)}"
    generator = f"sky130_fd_pr__{kind}"
    params = {"w": w, "l": l, "nf": 1}
    params["viagb" if guard_metal == "bottom" else "viagt"] = 100
    cell = _generate(name, generator, params)
    metal1 = _rects(cell, MET1)
    strips = sorted([r for r in metal1 if abs(r.height - w) < 0.01], key=lambda r: r.cx)
    if len(strips) != 2:
        raise RuntimeError(f"{name}: expected two diffusion strips, found {len(strips)}")
    guard = max(metal1, key=lambda r: r.width)
    pads = [r for r in metal1 if r not in strips and r is not guard]
    gate_top = max(pads, key=lambda r: r.cy)
    gate_bottom = min(pads, key=lambda r: r.cy)
    return Device(cell, {"source": strips[0], "drain": strips[1], "gate_top": gate_top,
                         "gate_bottom": gate_bottom, "guard": guard})

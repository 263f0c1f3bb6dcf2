"""Layout of halec_pseudores: back-to-back PMOS pseudo-resistors from each summing node to vcm_in, and the reset
switches in an isolated p-well."""

import argparse

import gdstk

from devices import ESCAPE, LI, MCON, MET1, Builder, Device, Rect, magic_cell, mos, rect, snap, well
from ota_floor import Floor, Part

PORTS = ["vdd", "vss", "sump", "sumn", "vcm_in", "rst_sum"]

# Devices as in spice/halec_pseudores.spice: name, kind, w, l, drain, gate, source, body. A redrawn circuit
# changes this table and the rows below.
DEVICES = {
    "xpp1": ("pfet_01v8_lvt", 1, 2, "sump", "midp", "midp", "vcm_in"),
    "xpp2": ("pfet_01v8_lvt", 1, 2, "vcm_in", "midp", "midp", "vcm_in"),
    "xpn1": ("pfet_01v8_lvt", 1, 2, "sumn", "midn", "midn", "vcm_in"),
    "xpn2": ("pfet_01v8_lvt", 1, 2, "vcm_in", "midn", "midn", "vcm_in"),
    "xrp": ("nfet_01v8", 0.42, 0.5, "sump", "rst_sum", "vcm_in", "vcm_in"),
    "xrn": ("nfet_01v8", 0.42, 0.5, "sumn", "rst_sum", "vcm_in", "vcm_in"),
}

# Rows from the bottom, each a list of groups left to right: devices that share one n-well (named by its net),
# or devices in an isolated p-well ("isolated"). Gates are up and source, drain and body down.
ROWS = [
    [("vcm_in", ["xpp1", "xpp2", "xpn2", "xpn1"]), ("isolated", ["xrp", "xrn"])],
]

# Summing nodes and the pseudo-resistors' middle nodes on the left, toward the array and stage 1; supplies,
# bias and reset on the right. The gate tracks of midp and midn then run left and rst_sum's runs right, so
# that the reset edge does not couple into one middle node more than the other.
LEFT = ["sump", "midp", "midn", "sumn"]
RIGHT = ["vcm_in", "vss", "vdd", "rst_sum"]

# isolated p-well: clearance from the devices to the ring's inner edge, the ring's reach into the deep n-well,
# and the deep n-well's distance to any other n-well
CLEAR = 0.5
RING_INSIDE = 1.03
DNWELL_TO_NWELL = 4.5
GAP = 0.6


def deep_nwell(width, height):
    """The kit's deep n-well of width x height from (0, 0), with its n-well ring and n-tap ring in li."""
    name = f"halec_gen_dnwell_w{width:g}_h{height:g}".replace(".", "p")
    return magic_cell(name, f"box 0um 0um {width}um {height}um\nsky130::deep_nwell_draw")


class Isolated:
    """NMOS devices side by side in one isolated p-well, a deep n-well whose ring is tied to vdd.

    Terminals keep their own nets: g (gate pads, up), sd (diffusion stripes), b (guard-ring sides, the p-well)
    and t (the ring's tap), all down.
    """

    def __init__(self, names):
        cell = gdstk.Cell("halec_pseudores_isolated")
        terminals = {"g": [], "sd": [], "b": [], "t": []}
        self.nets = {key: [] for key in terminals}
        boxes = []
        x = 0.0
        for name in names:
            kind, w, l, drain, gate, source, body = DEVICES[name]
            device = mos(kind, w, l)
            dx, dy = snap(x - device.box.x0), snap(-device.box.y0)
            cell.add(gdstk.Reference(device.cell, (dx, dy)))
            for key in ("g", "sd", "b"):
                terminals[key] += [r.moved(dx, dy) for r in device.terminals[key]]
            self.nets["g"] += [gate] * len(device.terminals["g"])
            self.nets["sd"] += [source if index % 2 == 0 else drain for index in range(len(device.terminals["sd"]))]
            self.nets["b"] += [body] * len(device.terminals["b"])
            boxes.append(device.box.moved(dx, dy))
            x = boxes[-1].x1 + GAP

        margin = CLEAR + RING_INSIDE
        x0, y0 = snap(min(b.x0 for b in boxes) - margin), snap(min(b.y0 for b in boxes) - margin)
        width = snap(max(max(b.x1 for b in boxes) + margin - x0, 3.0))
        height = snap(max(max(b.y1 for b in boxes) + margin - y0, 3.0))
        cell.add(gdstk.Reference(deep_nwell(width, height), (x0, y0)))

        # The ring's tap is an li line 0.03 um outside the deep n-well's edge; one mcon on its bottom side,
        # left of the devices, ties it to vdd.
        tx, ty = snap(x0 + 0.45), snap(y0 - 0.03)
        rect(cell, LI, tx - 0.165, ty - 0.165, tx + 0.165, ty + 0.165)
        rect(cell, MCON, tx - 0.085, ty - 0.085, tx + 0.085, ty + 0.085)
        rect(cell, MET1, tx - 0.185, ty - 0.185, tx + 0.185, ty + 0.185)
        terminals["t"].append(Rect(tx - 0.185, ty - 0.185, tx + 0.185, ty + 0.185))
        self.nets["t"].append("vdd")

        # The outline reaches far enough left that an n-well on that side keeps its distance from the deep n-well.
        self.device = Device(cell.name, cell, terminals)
        box = self.device.box
        self.device.box = Rect(box.x0 - DNWELL_TO_NWELL, box.y0, box.x1, box.y1)

    def terminals(self, placed):
        for key, nets in self.nets.items():
            side = "up" if key == "g" else "down"
            for rect, net in zip(placed[key], nets):
                yield rect, net, side, 0.3 if key == "g" else ESCAPE


def build(out):
    b = Builder("halec_pseudores")
    used = {net for kind, w, l, *nets in DEVICES.values() for net in nets}
    if any(well_net == "isolated" for groups in ROWS for well_net, names in groups):
        used.add("vdd")
    floor = Floor(b, LEFT, [net for net in RIGHT if net in used], [net for net in PORTS if net in used])
    wells = []
    for groups in ROWS:
        parts = []
        for well_net, names in groups:
            if well_net == "isolated":
                parts.append(Isolated(names))
                continue
            members = []
            for name in names:
                kind, w, l, drain, gate, source, body = DEVICES[name]
                members.append(Part(mos(kind, w, l), gate, source, drain, body))
            wells.append(members)
            parts += members
        floor.row(parts)
    floor.build()

    placed = {id(part): where for row in floor.rows for part, where in row["placed"]}
    for members in wells:
        well(b, [placed[id(part)] for part in members])

    # A port that no device uses still gets a labelled stub in the right spine, above every track, so that
    # a wire can reach it from the right as it reaches a column: at the label's height plus 0.1 um.
    x = max(floor.column_x.values()) + 1.0
    y = max(max(ys) for ys in floor.column_ys.values()) + 1.0
    for net in PORTS:
        if net not in used:
            b.rect("m3", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
            b.label(net, "m3", x, y - 0.1)
            y += 1.2

    b.write(out)
    box = b.box()
    print(f"halec_pseudores: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_pseudores.gds")
    build(parser.parse_args().out)

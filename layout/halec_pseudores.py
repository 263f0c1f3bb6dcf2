"""Layout of halec_pseudores: back-to-back PMOS pseudo-resistors from each summing node to vcm_in, and the reset switches."""

import argparse

from ota_devices import Builder, mos
from ota_floor import Floor, Part

PORTS = ["vdd", "vss", "sump", "sumn", "vcm_in", "rst_sum"]

# Devices as in spice/halec_pseudores.spice: name, kind, w, l, drain, gate, source, body. A redrawn
# circuit changes this table and the rows below.
DEVICES = {
    "xpp1": ("pfet_01v8", 0.42, 8, "sump", "midp", "midp", "midp"),
    "xpp2": ("pfet_01v8", 0.42, 8, "vcm_in", "midp", "midp", "midp"),
    "xpn1": ("pfet_01v8", 0.42, 8, "sumn", "midn", "midn", "midn"),
    "xpn2": ("pfet_01v8", 0.42, 8, "vcm_in", "midn", "midn", "midn"),
    "xrp": ("nfet_01v8", 0.42, 0.5, "sump", "rst_sum", "vcm_in", "vss"),
    "xrn": ("nfet_01v8", 0.42, 0.5, "sumn", "rst_sum", "vcm_in", "vss"),
}

# Rows from the bottom, each with the net of its own n-well (None for NMOS) and its gate side. The reset
# switches lie on top with their gates up, so that rst_sum has the top channel to itself, away from the
# summing-node wires that reach the cell from below.
ROWS = [
    ("midp", "top", ["xpp1", "xpp2"]),
    ("midn", "top", ["xpn1", "xpn2"]),
    (None, "top", ["xrp", "xrn"]),
]

# summing nodes on the left, toward the array and stage 1; supplies, bias and reset on the right
LEFT = ["sump", "sumn"]
RIGHT = ["midp", "midn", "vcm_in", "vss", "vdd", "rst_sum"]


def build(out):
    b = Builder("halec_pseudores")
    used = {net for kind, w, l, *nets in DEVICES.values() for net in nets}
    floor = Floor(b, LEFT, [net for net in RIGHT if net in used], [net for net in PORTS if net in used])
    for well, gate, names in ROWS:
        parts = []
        for name in names:
            kind, w, l, drain, gate_net, source, body = DEVICES[name]
            device = mos(kind, w, l, gate=gate)
            parts.append(Part(device, gate_net, source, drain, body))
        floor.row(parts, well=well)
    floor.build()

    # A port that no device uses still gets a labelled stub in the right spine, above every track, so that
    # a wire can reach it from the right as it reaches a column: at the label's height plus 0.1 um.
    x = max(floor.column_x.values()) + 1.0
    y = max(max(ys) for ys in floor.column_ys.values()) + 1.0
    for net in PORTS:
        if net not in used:
            b.rect("m3", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
            b.label(net, "m3", x, y - 0.1)
            y += 1.0

    b.write(out)
    box = b.box()
    print(f"halec_pseudores: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_pseudores.gds")
    build(parser.parse_args().out)

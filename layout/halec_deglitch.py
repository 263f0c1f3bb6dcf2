"""Layout of halec_deglitch: the RC filter on en, the Schmitt trigger and the output inverter."""

import argparse

from devices import Builder, mim, mos
from floor_parts import ports_to_edge, res_string, string_part
from ota_floor import Floor, Part

PORTS = ["vdd", "vss", "en", "en_clean"]

# Devices as in spice/halec_deglitch.spice: name, kind, w, l, drain, gate, source, body
NMOS = [("xsn1", "nfet_01v8", 0.5, 0.15, "snm", "filt", "vss", "vss"),
        ("xsn2", "nfet_01v8", 0.5, 0.15, "sch", "filt", "snm", "vss"),
        ("xsn3", "nfet_01v8", 1, 0.15, "snm", "sch", "vdd", "vss"),
        ("xon", "nfet_01v8", 1, 0.15, "en_clean", "sch", "vss", "vss")]
PMOS = [("xsp1", "pfet_01v8", 1, 0.15, "spm", "filt", "vdd", "vdd"),
        ("xsp2", "pfet_01v8", 1, 0.15, "sch", "filt", "spm", "vdd"),
        ("xsp3", "pfet_01v8", 1, 0.15, "spm", "sch", "vss", "vdd"),
        ("xop", "pfet_01v8", 2, 0.15, "en_clean", "sch", "vdd", "vdd")]

# 200 um of 0.35 um poly in eight stripes of 25 um
STRIPE_LENGTH = 25
STRIPES = 8
CAP_SIDE = 4.3

# filt and vss lie outermost on the right, where the filter capacitor joins them
LEFT = ["en", "en_clean", "sch"]
RIGHT = ["vdd", "filt", "vss"]


def build(out):
    b = Builder("halec_deglitch")
    floor = Floor(b, LEFT, RIGHT, PORTS + ["filt"])

    floor.row([Part(mos(kind, w, l), gate, source, drain, body) for _, kind, w, l, drain, gate, source, body in NMOS])
    floor.row([Part(mos(kind, w, l), gate, source, drain, body) for _, kind, w, l, drain, gate, source, body in PMOS],
              well="pmos")
    floor.row([string_part(res_string("0p35", STRIPE_LENGTH, STRIPES), "en", "filt", "vss")])
    floor.build()

    # filter capacitor right of the spine: bottom plate to vss in metal3, top plate to filt in metal4
    cap = mim(CAP_SIDE, CAP_SIDE)
    x_filt, x_vss = floor.column_x["filt"], floor.column_x["vss"]
    ys_filt, ys_vss = floor.column_ys["filt"], floor.column_ys["vss"]
    y_low = max(min(ys_filt), min(ys_vss))
    placed = b.place(cap, x_vss + 2.0, y_low)
    plate = placed["bottom"][0]
    top = placed["top"][0]
    y_strap = plate.y0 + 0.5
    b.rect("m3", x_vss - 0.2, y_strap - 0.3, plate.x0 + 0.1, y_strap + 0.3)
    y_top = top.yc
    b.rect("m4", x_filt - 0.3, y_top - 0.3, top.x0 + 0.1, y_top + 0.3)
    b.via3(x_filt, y_top)
    for x, ys, y in ((x_vss, ys_vss, y_strap), (x_filt, ys_filt, y_top)):
        if not min(ys) - 0.4 <= y <= max(ys) + 0.4:
            b.rect("m3", x - 0.2, min(ys), x + 0.2, y)

    ports_to_edge(b, floor, PORTS)
    b.write(out)
    box = b.box()
    print(f"halec_deglitch: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_deglitch.gds")
    build(parser.parse_args().out)

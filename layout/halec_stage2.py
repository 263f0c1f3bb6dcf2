"""Layout of halec_stage2: PMOS common-source drivers, NMOS sinks, Miller capacitors with nulling resistors, power-down clamps."""

import argparse

from devices import (COLUMN, Builder, Channel, Columns, channel_depth, mim, mos, res_high_po, row, snap, well)

PORTS = ["vdd", "vss", "o1p", "o1n", "outp", "outn", "pd", "ib_stage2"]

# outp and mzp left of outn and mzn, so that the plate wires of the two capacitor groups never cross
SPINE = ["outp", "mzp", "outn", "mzn", "vss", "vdd", "ib_stage2", "pd", "pd_b", "o1p", "o1n"]

CAP_PITCH_X = 33.06
CAP_ROW_GAP = 3.0
CAP_GROUP_GAP = 4.0
CAP_COLUMNS = 7
CAP_UNITS = 13


def build(out):
    b = Builder("halec_stage2")
    columns = Columns(b, 0.5, SPINE)
    x_devices = snap(0.5 + len(SPINE) * 1.0 + 1.5)

    sink = mos("nfet_01v8", 1, 8)
    switch_n = mos("nfet_01v8", 1, 0.5)
    driver = mos("pfet_01v8", 5, 0.5, nf=2)
    switch_p = mos("pfet_01v8", 1, 0.5)
    nulling = res_high_po("1p41", 17.5, nx=10)

    # NMOS row: clamps outside, sinks in a common-centroid row with dummies
    n_row = [("pdp", switch_n), ("dummy", sink),
             ("p", sink), ("n", sink), ("n", sink), ("p", sink), ("diode", sink),
             ("p", sink), ("n", sink), ("n", sink), ("p", sink),
             ("dummy", sink), ("pdn", switch_n), ("pdinvn", switch_n)]
    # mirrored about vss, so that each side sees the same neighbours
    n_bottom_nets = ["ib_stage2", "outp", "o1p", "mzp", "vss", "mzn", "o1n", "outn", "pd_b"]
    n_top_nets = ["ib_stage2", "pd", "vss"]
    y = snap(channel_depth(n_bottom_nets) + 0.5)
    placed = row(b, [device for _, device in n_row], x_devices, y)
    n_bottom = Channel(b, n_bottom_nets, min(p.box.y0 for p in placed), "below")
    n_top = Channel(b, n_top_nets, max(p.box.y1 for p in placed), "above")
    nets = {"pdp": ("pd", "outp"), "pdn": ("pd", "outn"), "pdinvn": ("pd", "pd_b"),
            "dummy": ("vss", "vss"), "p": ("ib_stage2", "outp"), "n": ("ib_stage2", "outn"),
            "diode": ("ib_stage2", "ib_stage2")}
    for (role, _), device in zip(n_row, placed):
        gate, drain = nets[role]
        n_top.connect(device["g"][0], gate, width=0.3)
        n_bottom.connect(device["sd"][0], "vss")
        n_bottom.connect(device["sd"][1], drain)
        for ring in device["b"]:
            n_bottom.connect(ring, "vss")
    n_right = max(p.box.x1 for p in placed)
    n_base = min(p.box.y0 for p in placed)

    # PMOS row: drivers interdigitated ABBAABBA, clamps at the ends
    p_row = [("pdinvp", switch_p), ("pup", switch_p)]
    p_row += [(side, driver) for side in "pnnppnnp"]
    p_row += [("pun", switch_p)]
    p_bottom_nets = ["pd_b", "outp", "o1p", "vdd", "o1n", "outn"]
    p_top_nets = ["o1p", "pd_b", "o1n", "pd"]
    y = snap(n_top.far + 1.5 + channel_depth(p_bottom_nets))
    placed = row(b, [device for _, device in p_row], x_devices, y)
    well(b, placed)
    p_bottom = Channel(b, p_bottom_nets, min(p.box.y0 for p in placed), "below")
    p_top = Channel(b, p_top_nets, max(p.box.y1 for p in placed), "above")
    nets = {"pdinvp": ("pd", "pd_b"), "pup": ("pd_b", "o1p"), "pun": ("pd_b", "o1n"),
            "p": ("o1p", "outp"), "n": ("o1n", "outn")}
    for (role, _), device in zip(p_row, placed):
        gate, drain = nets[role]
        for pad in device["g"]:
            p_top.connect(pad, gate)
        stripes = device["sd"]
        for index, stripe in enumerate(stripes):
            p_bottom.connect(stripe, "vdd" if index % 2 == 0 else drain)
        for ring in device["b"]:
            p_bottom.connect(ring, "vdd")

    # nulling resistors beside the transistor rows, ten stripes in series each, both ends down
    x = snap(max(n_right, max(p.box.x1 for p in placed)) + 3.0)
    resistors = row(b, [nulling, nulling], x, n_base, gap=2.0, align="bottom")
    for device, (start, end) in zip(resistors, [("o1p", "mzp"), ("o1n", "mzn")]):
        top, bottom = device["top"], device["bottom"]
        for index in range(len(top) - 1):
            ends = top if index % 2 == 0 else bottom
            b.rect("m1", ends[index].x0, ends[index].y0, ends[index + 1].x1, ends[index].y1)
        n_bottom.connect(bottom[0], start, width=0.3)
        n_bottom.connect(bottom[-1], end, width=0.3)
        for ring in device["b"]:
            n_bottom.connect(ring, "vss")
    top_of_rows = max(p_top.far, max(r.box.y1 for r in resistors))

    # Miller capacitors: n group in the two lower rows, p group in the two upper rows
    unit = mim(30, 30)
    y = snap(top_of_rows + 4.0)
    groups = {}
    for group in ("n", "p"):
        rows = []
        for index in range(2):
            count = CAP_COLUMNS if index == 0 else CAP_UNITS - CAP_COLUMNS
            units = [b.place(unit, x_devices + k * CAP_PITCH_X, y) for k in range(count)]
            for left, right in zip(units, units[1:]):
                b.rect("m3", left.box.x1 - 0.1, left.box.y0, right.box.x0 + 0.1, left.box.y1)
            rows.append(units)
            y = snap(units[0].box.y1 + CAP_ROW_GAP)
        y = snap(y - CAP_ROW_GAP + CAP_GROUP_GAP)
        groups[group] = rows

    for group in ("n", "p"):
        lower, upper = groups[group]
        plate, bus_net = f"out{group}", f"mz{group}"
        x_plate = columns.x[plate]
        y0, y1 = lower[0].box.y0, upper[0].box.y1
        b.rect("m3", x_plate - COLUMN / 2, y0, lower[0].box.x0 + 0.1, y1)
        columns.reach(plate, y0 + 1.0)
        y_bus = snap((lower[0].box.y1 + upper[0].box.y0) / 2)
        x_bus = columns.x[bus_net]
        right = max(u.box.x1 for u in lower)
        b.rect("m4", x_bus - 0.5, y_bus - 0.5, right, y_bus + 0.5)
        for units, toward in ((lower, "up"), (upper, "down")):
            for u in units:
                top = u["top"][0]
                if toward == "up":
                    b.rect("m4", top.xc - 2.0, top.y1 - 0.5, top.xc + 2.0, y_bus)
                else:
                    b.rect("m4", top.xc - 2.0, y_bus, top.xc + 2.0, top.y0 + 0.5)
        # from the resistor's track to the bus: via2 and via3 at the bus column, metal4 upward
        y_track = n_bottom.y[bus_net]
        n_bottom.reach(bus_net, x_bus)
        b.via2(x_bus, y_track)
        b.via3(x_bus, y_track)
        b.rect("m3", x_bus - 0.2, y_track - 0.4, x_bus + 0.2, y_track + 0.4)
        b.rect("m4", x_bus - 0.5, y_track - 0.2, x_bus + 0.5, y_bus)

    # spine
    for channel in (n_bottom, n_top, p_bottom, p_top):
        for net in SPINE:
            if net in channel.y and net not in ("mzp", "mzn"):
                columns.join(channel, net)
    for channel in (n_bottom, n_top, p_bottom, p_top):
        channel.finish()
    columns.finish()

    for net in PORTS:
        x = columns.x[net]
        b.label(net, "m3", x, min(columns.ys[net]) - 0.1)

    b.write(out)
    box = b.box()
    print(f"halec_stage2: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_stage2.gds")
    build(parser.parse_args().out)

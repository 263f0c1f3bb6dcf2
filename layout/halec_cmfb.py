"""Layout of halec_cmfb: resistive output average, lvt PMOS comparison pair, NMOS loads and mirror, PMOS tail."""

import argparse

from devices import (Builder, Channel, Columns, channel_depth, mos, res_high_po, row, snap, well, wire_mos)

PORTS = ["vdd", "vss", "outp", "outn", "vcm_out", "vcmfb", "ib_cmfb"]
SPINE = ["vss", "vdd", "ib_cmfb", "ptail", "ctail", "vcmfb", "dsense", "dref", "avg", "vcm_out", "outp", "outn"]

# 2160 um of 0.35 um poly a side, in stripes of 67.5 um
STRIPE_LENGTH = 67.5
STRIPES = 64

# The loads and the mirror became shorter, which narrowed the NMOS row, and the macro keeps the block's slot.
OUTLINE = (0.3, 0.6, 72.55, 105.53)


def build(out):
    b = Builder("halec_cmfb")
    columns = Columns(b, 0.5, SPINE)
    x_devices = snap(0.5 + len(SPINE) * 1.0 + 1.5)

    nmos = mos("nfet_01v8", 1, 6)
    load = mos("nfet_01v8", 1, 1.5)
    tail = mos("pfet_01v8", 3, 4)
    source_unit = mos("pfet_01v8", 1.8, 4)
    pair = mos("pfet_01v8_lvt", 5, 0.5, nf=2)
    average = res_high_po("0p35", STRIPE_LENGTH, nx=STRIPES)

    # NMOS row: reference, loads and mirror in one row with dummies
    n_row = [("dummy", "vss", "vss"), ("refd", "ib_cmfb", "ib_cmfb"), ("ref", "ib_cmfb", "ptail"),
             ("loads", "dsense", "dsense"), ("loadr", "dref", "dref"), ("mirror", "dref", "vcmfb"),
             ("dummy", "vss", "vss")]
    n_bottom_nets = ["vss", "ib_cmfb", "ptail", "dsense", "dref", "vcmfb"]
    n_top_nets = ["ib_cmfb", "dsense", "dref", "vss"]
    y = snap(channel_depth(n_bottom_nets) + 0.5)
    placed = row(b, [nmos] * 3 + [load] * 4, x_devices, y)
    n_bottom = Channel(b, n_bottom_nets, min(p.box.y0 for p in placed), "below")
    n_top = Channel(b, n_top_nets, max(p.box.y1 for p in placed), "above")
    for (_, gate, drain), device in zip(n_row, placed):
        wire_mos(device, n_top, n_bottom, gate, "vss", drain, "vss")

    # PMOS row: tail units around their diode, the vcmfb diode, then the pair in its own well
    p_row = [(tail, "ptail", "ctail"), (tail, "ptail", "ptail"), (tail, "ptail", "ctail"),
             (source_unit, "vcmfb", "vcmfb")]
    pair_row = [(pair, side) for side in "sccs"]
    p_bottom_nets = ["vdd", "ptail", "ctail", "vcmfb", "dsense", "dref"]
    p_top_nets = ["ptail", "vcmfb", "avg", "vcm_out"]
    y = snap(n_top.far + 1.5 + channel_depth(p_bottom_nets))
    placed = row(b, [device for device, _, _ in p_row], x_devices, y)
    well(b, placed)
    # separate wells at least 1.27 um apart
    pair_placed = row(b, [device for device, _ in pair_row], placed[-1].box.x1 + 2.5, y)
    well(b, pair_placed)
    everything = placed + pair_placed
    p_bottom = Channel(b, p_bottom_nets, min(p.box.y0 for p in everything), "below")
    p_top = Channel(b, p_top_nets, max(p.box.y1 for p in everything), "above")
    for (_, gate, drain), device in zip(p_row, placed):
        wire_mos(device, p_top, p_bottom, gate, "vdd", drain, "vdd")
    for (_, side), device in zip(pair_row, pair_placed):
        gate, drain = ("avg", "dsense") if side == "s" else ("vcm_out", "dref")
        wire_mos(device, p_top, p_bottom, gate, "ctail", drain, "ctail")

    # averaging resistors: one serpentine from outp to outn, tapped at its middle for avg
    r_bottom_nets = ["vss", "outp", "avg", "outn"]
    y = snap(p_top.far + 1.5 + channel_depth(r_bottom_nets))
    resistor = b.place(average, x_devices, y)
    r_bottom = Channel(b, r_bottom_nets, resistor.box.y0, "below")
    top, bottom = resistor["top"], resistor["bottom"]
    for index in range(STRIPES - 1):
        ends = top if index % 2 == 0 else bottom
        b.rect("m1", ends[index].x0, ends[index].y0, ends[index + 1].x1, ends[index].y1)
    r_bottom.connect(bottom[0], "outp")
    r_bottom.connect(bottom[STRIPES // 2 - 1], "avg")
    r_bottom.connect(bottom[-1], "outn")
    for ring in resistor["b"]:
        r_bottom.connect(ring, "vss")

    # spine
    channels = (n_bottom, n_top, p_bottom, p_top, r_bottom)
    for channel in channels:
        for net in SPINE:
            if net in channel.y:
                columns.join(channel, net)
    for channel in channels:
        channel.finish()
    columns.finish()

    for net in PORTS:
        b.label(net, "m3", columns.x[net], min(columns.ys[net]) - 0.1)

    b.keep_outline(OUTLINE)
    b.write(out)
    box = b.box()
    print(f"halec_cmfb: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_cmfb.gds")
    build(parser.parse_args().out)

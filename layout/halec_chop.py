"""halec_chop_in and halec_chop_fb: four lvt transmission gates in a row, NMOS below and PMOS above."""

import argparse
from pathlib import Path

import gdstk

import devices as dev
from devices import MET1, MET2, MET3, NWELL, VIA1, VIA2, rect, cut, label

# transmission gates, left to right: from, to, NMOS gate, PMOS gate
GATES_IN = [("inp", "cina", "phi1", "phi1_b"), ("inn", "cinb", "phi1", "phi1_b"),
            ("inp", "cinb", "phi2", "phi2_b"), ("inn", "cina", "phi2", "phi2_b")]
GATES_FB = [("outp", "cfba", "phi1", "phi1_b"), ("outn", "cfbb", "phi1", "phi1_b"),
            ("outp", "cfbb", "phi2", "phi2_b"), ("outn", "cfba", "phi2", "phi2_b")]

CHOPPERS = {
    "halec_chop_in": dict(gates=GATES_IN, nfet=(6, 0.15), pfet=(12, 0.35),
                          signals=["inp", "inn", "cina", "cinb"]),
    "halec_chop_fb": dict(gates=GATES_FB, nfet=(1, 0.15), pfet=(2, 0.35),
                          signals=["outp", "outn", "cfba", "cfbb"]),
}

COLUMN_PITCH = 3.5
LINE = 0.28          # metal2 lines, wide enough for via2 across them
BUS = 0.5
BUS_PITCH = 1.2
CLEAR = 0.8          # from a device's guard ring to the first bus


def build(name):
    spec = CHOPPERS[name]
    nfet = dev.mos_single("nfet_01v8_lvt", *spec["nfet"], guard_metal="bottom")
    pfet = dev.mos_single("pfet_01v8_lvt", *spec["pfet"], guard_metal="top")
    top = gdstk.Cell(name)
    signals = spec["signals"]
    count = len(spec["gates"])
    xs = [column * COLUMN_PITCH for column in range(count)]

    # rows: NMOS, the signal buses, PMOS
    band_bottom = nfet.box.y1 + CLEAR
    bus_y = {net: band_bottom + BUS / 2 + index * BUS_PITCH for index, net in enumerate(signals)}
    band_top = band_bottom + (len(signals) - 1) * BUS_PITCH + BUS
    pfet_y = band_top + CLEAR - pfet.box.y0
    nmos = [nfet.place(top, x, 0.0) for x in xs]
    pmos = [pfet.place(top, x, pfet_y) for x in xs]

    # clock buses below the NMOS and above the PMOS
    n_clocks = sorted({gate[2] for gate in spec["gates"]})
    p_clocks = sorted({gate[3] for gate in spec["gates"]})
    clock_y = {net: nfet.box.y0 - CLEAR - BUS / 2 - index * BUS_PITCH for index, net in enumerate(n_clocks)}
    clock_y.update({net: pfet_y + pfet.box.y1 + CLEAR + BUS / 2 + index * BUS_PITCH
                    for index, net in enumerate(p_clocks)})

    x_left = xs[0] - COLUMN_PITCH / 2
    x_right = xs[-1] + COLUMN_PITCH / 2
    for net, y in list(bus_y.items()) + list(clock_y.items()):
        rect(top, MET3, x_left, y - BUS / 2, x_right, y + BUS / 2)
        label(top, MET3, net, x_left + 0.3, y)

    # one nwell over every PMOS
    wells = [p["box"] for p in pmos]
    rect(top, NWELL, wells[0].x0, wells[0].y0, wells[-1].x1, wells[-1].y1)

    # supply rails through the guard-ring metal
    for devices, net in ((nmos, "vss"), (pmos, "vdd")):
        guard = devices[0]["guard"]
        rect(top, MET1, devices[0]["guard"].x0, guard.y0, devices[-1]["guard"].x1, guard.y1)
        label(top, MET1, net, guard.xc, guard.yc)

    for (source_net, drain_net, n_gate, p_gate), n, p in zip(spec["gates"], nmos, pmos):
        # sources and drains: via1 at the strip end nearest the buses, metal2 to the bus
        # (the PMOS line lands on the NMOS line's via2, which overlaps it)
        for terminals, toward in ((n, 1), (p, -1)):
            for terminal, net in (("source", source_net), ("drain", drain_net)):
                strip = terminals[terminal]
                y_via = strip.y1 - 0.16 if toward > 0 else strip.y0 + 0.16
                cut(top, VIA1, strip.xc, y_via)
                y_bus = bus_y[net]
                rect(top, MET2, strip.xc - LINE / 2, min(y_via, y_bus) - 0.1,
                     strip.xc + LINE / 2, max(y_via, y_bus) + 0.1)
                if toward > 0:
                    cut(top, VIA2, strip.xc, y_bus)

        # The generator's gate pads are under the metal1 minimum area (met1.6), so both are lengthened.
        for terminals, toward in ((n, 1), (p, -1)):
            pad = terminals["gate_top"] if toward > 0 else terminals["gate_bottom"]
            y0, y1 = (pad.y0, pad.y0 + 0.32) if toward > 0 else (pad.y1 - 0.32, pad.y1)
            rect(top, MET1, pad.x0, y0, pad.x1, y1)

        # gates: the pad away from the buses, metal2 over the guard ring to the clock bus
        for terminals, net, toward in ((n, n_gate, -1), (p, p_gate, 1)):
            pad = terminals["gate_bottom"] if toward < 0 else terminals["gate_top"]
            if toward < 0:
                y0, y1 = pad.y1 - 0.32, pad.y1
            else:
                y0, y1 = pad.y0, pad.y0 + 0.32
            rect(top, MET1, pad.x0, y0, pad.x1, y1)
            y_via = (y0 + y1) / 2
            cut(top, VIA1, pad.xc, y_via)
            y_bus = clock_y[net]
            rect(top, MET2, pad.xc - LINE / 2, min(y_via, y_bus) - 0.1,
                 pad.xc + LINE / 2, max(y_via, y_bus) + 0.1)
            cut(top, VIA2, pad.xc, y_bus)

    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=sorted(CHOPPERS))
    parser.add_argument("-o", "--out")
    args = parser.parse_args()
    out = args.out or f"build/gds/{args.cell}.gds"
    top = build(args.cell)
    library = gdstk.Library(args.cell)
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()

"""Layout of halec_stage1: PMOS-input folded cascode with its demodulator and load chopper."""

import argparse

from devices import Builder, mos
from ota_floor import Floor, Part, dummy

PORTS = ["vdd", "vss", "sump", "sumn", "o1p", "o1n", "vcmfb", "dem1", "dem1_b", "dem2", "dem2_b",
         "ib_tail", "ib_pcas", "ib_sink", "ib_ncas"]

# Rows from the bottom: lower sinks, upper sinks, demodulator and NMOS cascodes, PMOS cascodes and load
# chopper, PMOS sources and tail, input pair. The summing nodes meet only the pair's gates in the top
# channel, with the dummies' track between them, and their columns lie outermost on opposite sides. The clock
# columns sit nearest the rows, so that no clock track crosses another column.
LEFT = ["sump", "vss", "vdd", "ib_sink", "ib_ncas", "ib_pcas", "ib_tail", "vcmfb", "o1p", "o1n",
        "dem1", "dem2", "dem1_b", "dem2_b"]
RIGHT = ["folda", "foldb", "tail", "sumn"]

# drawn units of the input pair and the NMOS cascodes; each schematic device is the parallel sum of its units
PAIR_UNIT = {"kind": "pfet_01v8_lvt", "w": 5, "l": 4, "nf": 2}
PAIR_BODY = "tail"
NCAS_UNIT = {"kind": "nfet_01v8", "w": 10, "l": 8}

# sink units: a and b sides around the reference, common centroid; the reference is four devices in series,
# two columns of the rows, and the row ends carry short dummies to keep stage 1 as wide as its pair row
SINK_ORDER = "abbaddabba"
# input pair, PMOS sources and PMOS cascodes, interdigitated
PAIR_ORDER = "abbaabbaabbaabbaabba"
CASCODE_ORDER = "abbaabba"
SOURCE_ORDER = "ab"
TAIL_UNITS = 14

# track orders: in the sink channel escapes from above land above those from below at the same x, and
# o1p and o1n get mirrored neighbours
ORDER = {1: [["fold*", "ib_sink"], ["*_mid"], ["vss"]],
         2: [["folda"], ["o1p"], ["ib_ncas"], ["o1n"], ["foldb"]],
         4: [["ib_tail"], ["tail"], ["vdd"], ["srcp"], ["o1p"], ["ib_pcas"], ["o1n"], ["srcn"]],
         6: [["sump"], [PAIR_BODY], ["sumn"]]}


def build(out):
    b = Builder("halec_stage1")
    floor = Floor(b, LEFT, RIGHT, PORTS, order=ORDER)

    sink_upper = mos("nfet_01v8", 2.8, 20)
    sink_lower = mos("nfet_01v8", 2.8, 20, gate="bottom")
    sink_end = mos("nfet_01v8", 2.8, 4)
    sink_end_lower = mos("nfet_01v8", 2.8, 4, gate="bottom")
    ncas_diode = mos("nfet_01v8", 0.66, 16)
    ncas = mos(**NCAS_UNIT)
    switch_n = mos("nfet_01v8", 1, 0.15)
    pcas_diode = mos("pfet_01v8", 1.2, 8, gate="bottom")
    pcas = mos("pfet_01v8", 6.25, 0.5, nf=2, gate="bottom")
    switch_p = mos("pfet_01v8", 1, 0.15, gate="bottom")
    source = mos("pfet_01v8", 1.8, 4)
    tail = mos("pfet_01v8", 4.5, 4)
    pair = mos(**PAIR_UNIT)

    # sinks: two devices of L = 20 in series a unit, the lower row with its gates turned down
    counters = {"a": 0, "b": 0}
    # reference chain from vss up: lower and upper of the first column, then of the second; at each shared
    # stripe the net that enters from above sits on the higher track
    reference = iter([("sinkd3_mid", "vss", "sinkd3_mid", "sinkd2_mid"),
                      ("sinkd1_mid", "sinkd2_mid", "sinkd1_mid", "ib_sink")])
    lower, upper = [dummy(sink_end_lower, "vss")], [dummy(sink_end, "vss")]
    for side in SINK_ORDER:
        if side == "d":
            lower_drain, lower_source, upper_drain, upper_source = next(reference)
            lower.append(Part(sink_lower, "ib_sink", lower_source, lower_drain, "vss"))
            upper.append(Part(sink_upper, "ib_sink", upper_source, upper_drain, "vss"))
            continue
        counters[side] += 1
        middle = f"sink{side}{counters[side]}_mid"
        lower.append(Part(sink_lower, "ib_sink", "vss", middle, "vss"))
        upper.append(Part(sink_upper, "ib_sink", middle, f"fold{side}", "vss"))
    lower.append(dummy(sink_end_lower, "vss"))
    upper.append(dummy(sink_end, "vss"))
    floor.row(lower)
    floor.row(upper)

    # demodulator beside the NMOS cascodes and their gate reference
    cascodes = [Part(ncas, "ib_ncas", "ncasp" if side == "a" else "ncasn", "o1p" if side == "a" else "o1n", "vss")
                for side in "abba"]
    floor.row([Part(ncas_diode, "ib_ncas", "ncasb_mid1", "ib_ncas", "vss"),
               Part(ncas_diode, "ib_ncas", "ncasb_mid2", "ncasb_mid1", "vss"),
               Part(ncas_diode, "ib_ncas", "ncasb_mid3", "ncasb_mid2", "vss"),
               Part(ncas_diode, "ib_ncas", "vss", "ncasb_mid3", "vss"),
               dummy(ncas, "vss"), *cascodes, dummy(ncas, "vss"),
               Part(switch_n, "dem1", "ncasn", "folda", "vss"),
               Part(switch_n, "dem2", "ncasp", "folda", "vss"),
               Part(switch_n, "dem2", "ncasn", "foldb", "vss"),
               Part(switch_n, "dem1", "ncasp", "foldb", "vss")])

    # PMOS cascodes and load chopper, gates turned down toward the clock channel
    cascodes = [Part(pcas, "ib_pcas", "pcasp" if side == "a" else "pcasn", "o1p" if side == "a" else "o1n", "vdd")
                for side in CASCODE_ORDER]
    floor.row([Part(pcas_diode, "ib_pcas", "vdd", "ib_pcas", "vdd"),
               dummy(pcas, "vdd"), *cascodes, dummy(pcas, "vdd"),
               Part(switch_p, "dem1_b", "pcasp", "srcp", "vdd"),
               Part(switch_p, "dem2_b", "pcasn", "srcp", "vdd"),
               Part(switch_p, "dem2_b", "pcasp", "srcn", "vdd"),
               Part(switch_p, "dem1_b", "pcasn", "srcn", "vdd")], well="pmos")

    # PMOS sources from vcmfb, and the tail with its diode in the middle
    sources = [Part(source, "vcmfb", "vdd", "srcp" if side == "a" else "srcn", "vdd") for side in SOURCE_ORDER]
    tails = [Part(tail, "ib_tail", "vdd", "tail", "vdd") for _ in range(TAIL_UNITS)]
    tails.insert(TAIL_UNITS // 2, Part(tail, "ib_tail", "vdd", "ib_tail", "vdd"))
    floor.row([dummy(source, "vdd"), *sources, dummy(source, "vdd"),
               dummy(tail, "vdd"), *tails, dummy(tail, "vdd")], well="pmos")

    # input pair, in the common well unless its body is the tail
    pairs = [Part(pair, "sump" if side == "a" else "sumn", "tail", "folda" if side == "a" else "foldb", PAIR_BODY)
             for side in PAIR_ORDER]
    floor.row([dummy(pair, PAIR_BODY), *pairs, dummy(pair, PAIR_BODY)],
              well="pmos" if PAIR_BODY == "vdd" else "pair")

    floor.build()
    b.write(out)
    box = b.box()
    print(f"halec_stage1: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_stage1.gds")
    build(parser.parse_args().out)

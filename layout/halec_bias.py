"""Layout of halec_bias: the beta multiplier with its gated start-up, the current outputs and the vcm references."""

import argparse

from devices import Builder, mos
from floor_parts import ports_to_edge, res_string, string_part
from ota_floor import Floor, Part, dummy

PORTS = ["vdd", "vss", "bias_en", "bias_en_b", "rst_sum", "vcm_in", "vcm_out", "ib_tail", "ib_pcas", "ib_sink",
         "ib_ncas", "ib_stage2", "ib_cmfb"]

# Devices as in spice/halec_bias.spice: kind, w, l, nf, drain, gate, source, body
NMOS_UNIT = ("nfet_01v8", 2, 4, 1)
PMOS_UNIT = ("pfet_01v8", 4, 4, 1)
DEVICES = {
    "xm1": (*NMOS_UNIT, "nb", "nb", "vss", "vss"),
    **{f"xm2{k}": (*NMOS_UNIT, "pb", "nb", "rs", "vss") for k in "abcd"},
    "xtail1": (*NMOS_UNIT, "ib_tail", "nb", "vss", "vss"),
    "xtail2": (*NMOS_UNIT, "ib_tail", "nb", "vss", "vss"),
    "xpcas1": (*NMOS_UNIT, "ib_pcas", "nb", "vss", "vss"),
    "xfsnk1": (*NMOS_UNIT, "fold", "nb", "vss", "vss"),
    "xfsnk2": (*NMOS_UNIT, "fold", "nb", "vss", "vss"),
    "xm3": (*PMOS_UNIT, "pb", "pb", "vdd", "vdd"),
    "xm4": (*PMOS_UNIT, "nb", "pb", "vdd", "vdd"),
    **{f"x{name}{k}": (*PMOS_UNIT, f"ib_{port}", "pb", "vdd", "vdd")
       for name, port in (("sink", "sink"), ("ncas", "ncas"), ("st2", "stage2"), ("cmfb", "cmfb")) for k in "12"
       if (name, k) != ("ncas", "2")},
    "xlsrc1": (*PMOS_UNIT, "lift", "pb", "vdd", "vdd"),
    "xlsrc2": (*PMOS_UNIT, "lift", "pb", "vdd", "vdd"),
    "xrsrc": (*PMOS_UNIT, "nr", "pb", "vdd", "vdd"),
    "xinvp": ("pfet_01v8", 1, 0.5, 1, "bias_en_b", "bias_en", "vdd", "vdd"),
    "xinvn": ("nfet_01v8", 0.5, 0.5, 1, "bias_en_b", "bias_en", "vss", "vss"),
    "xcp": ("pfet_01v8", 0.42, 0.5, 1, "pb", "bias_en", "vdd", "vdd"),
    "xcn": ("nfet_01v8", 0.42, 0.5, 1, "nb", "bias_en_b", "vss", "vss"),
    **{f"xpu{k}": ("pfet_01v8", 0.42, 20, 1, "kick" if k == 1 else f"pu{k - 1}", "bias_en_b",
                   "vdd" if k == 10 else f"pu{k}", "vdd") for k in range(1, 11)},
    "xsn": ("nfet_01v8", 4, 4, 2, "kick", "nb", "vss", "vss"),
    "xck": ("nfet_01v8", 0.42, 0.5, 1, "kick", "bias_en_b", "vss", "vss"),
    "xinj": ("nfet_01v8", 0.42, 1, 1, "pb", "kick", "vss", "vss"),
    "xosp": ("pfet_01v8", 1, 0.15, 1, "o0", "bias_en_b", "vdd", "vdd"),
    "xo1": ("pfet_01v8_lvt", 0.42, 16, 1, "o0", "vcm_out", "vcm_out", "o0"),
    "xo2": ("pfet_01v8_lvt", 0.42, 16, 1, "vcm_out", "o2", "o2", "vcm_out"),
    "xosn": ("nfet_01v8", 1, 0.15, 1, "o2", "bias_en", "vss", "vss"),
    "xrep": ("pfet_01v8_lvt", 3.55, 4, 2, "lift", "vcm_rep", "vcm_rep", "lift"),
    "xfold": ("nfet_01v8", 4, 6.4, 2, "vdd", "ib_ncas", "fold", "vss"),
    "xrsd": ("nfet_01v8", 4.44, 4, 9, "nr", "nr", "vss", "vss"),
    "xrepsnk": ("nfet_01v8", 4.44, 4, 9, "vcm_rep", "nr", "vss", "vss"),
    # vcm_in follower while rst_sum is high
    "xrinvp": ("pfet_01v8", 0.42, 0.5, 1, "rst_b", "rst_sum", "vdd", "vdd"),
    "xrinvn": ("nfet_01v8", 0.5, 0.5, 1, "rst_b", "rst_sum", "vss", "vss"),
    "xfen": ("pfet_01v8", 4, 0.5, 1, "fsrc", "rst_b", "vdd", "vdd"),
    "xftail": ("pfet_01v8", 4, 4, 4, "ftail", "pb", "fsrc", "vdd"),
    "xfinp": ("pfet_01v8_lvt", 4, 2, 2, "fload", "vcm_rep", "ftail", "ftail"),
    "xfinn": ("pfet_01v8_lvt", 4, 2, 2, "fout", "vcm_in", "ftail", "ftail"),
    "xfld": ("nfet_01v8", 4, 4, 1, "fload", "fload", "vss", "vss"),
    "xflo": ("nfet_01v8", 4, 4, 1, "fout", "fload", "vss", "vss"),
    "xfon": ("nfet_01v8", 1, 0.15, 1, "vcm_in", "rst_sum", "fout", "vss"),
    "xfop": ("pfet_01v8", 0.42, 0.15, 1, "vcm_in", "rst_b", "fout", "vdd"),
    "xfoff": ("nfet_01v8", 0.42, 0.5, 1, "fload", "rst_b", "vss", "vss"),
    "xjn": ("nfet_01v8", 1, 0.15, 1, "vcm_in", "rst_b", "vcm_rep", "vss"),
    "xjp": ("pfet_01v8", 0.42, 0.15, 1, "vcm_in", "rst_sum", "vcm_rep", "vdd"),
}

# Rows from the bottom. The beta multiplier's unit sits between its K = 4 units, and every NMOS unit of the
# mirror shares the row, symmetric about it, with a dummy at each end; the PMOS mirror row likewise. Every PMOS
# of the row of own wells (the replica, the vcm_out diodes and the vcm_in follower's) has a well of its own, tied
# to its body. The start-up chain takes three rows, because two rows of five set the block's width.
# Gates leave every row upward and the rest downward, so a channel meets the gates of the row below and the
# stripes of the row above. The rows are ordered so that at most one net (nb, bias_en_b) comes from both sides
# of a channel, because escapes of two such nets at the same x would cross.
# Each cascode-gate output has a single unit, and a dummy (None) holds the place of its second one so that the
# rows keep their symmetry.
NMOS_MIRROR = ["xtail1", "xpcas1", "xfsnk1", "xm2a", "xm2b", "xm1", "xm2c", "xm2d", "xfsnk2", None, "xtail2"]
PMOS_MIRROR = ["xsink1", "xncas1", "xst21", "xcmfb1", "xlsrc1", "xm3", "xm4", "xlsrc2", "xcmfb2", "xst22", "xrsrc",
               "xsink2"]
NMOS_SWITCHES = ["xsn", "xck", "xcn", "xinvn", "xosn", "xrsd", "xrepsnk"]
STARTUP = [[f"xpu{k}" for k in range(1, 5)], [f"xpu{k}" for k in range(5, 8)],
           [*(f"xpu{k}" for k in range(8, 11)), "xcp", "xinvp", "xosp"]]
OWN_WELLS = ["xo1", "xo2", "xrep", "xjp", "xfinp", "xfinn", "xfop", "xrinvp", "xfen", "xftail"]
NMOS_OTHER = ["xinj", "xfold", "xrinvn", "xfoff", "xfon", "xjn", "xfld", "xflo"]
# gate contacts below the channel, so that a net stays in one channel with its neighbours
FLIPPED = {"xrsrc", "xrsd", "xrepsnk"}

# resistor strings: 4 x 50 um from rs, and the PTAT lift of 23 x 100 um drawn as 46 stripes of 50 um
STRIPE_LENGTH = 50
BETA_STRIPES = 4
LIFT_STRIPES = 46

# the outline that the macro was floor-planned with, kept when the vcm_in follower was added
OUTLINE = (0.3, 0.3, 135.9, 149.04)

LEFT = ["vss", "vdd", "bias_en", "bias_en_b", "rst_sum", "vcm_in", "vcm_out", "ib_tail", "ib_pcas", "ib_sink",
        "ib_ncas", "ib_stage2", "ib_cmfb"]
RIGHT = ["nb", "pb", "rs", "kick", "pu4", "pu7", "o0", "o2", "lift", "fold", "nr", "vcm_rep", "rst_b", "fload", "fout"]


def part(name):
    kind, w, l, nf, drain, gate, source, body = DEVICES[name]
    return Part(mos(kind, w, l, nf=nf, gate="bottom" if name in FLIPPED else "top"), gate, source, drain, body)


def build(out):
    b = Builder("halec_bias")
    floor = Floor(b, LEFT, RIGHT, PORTS)

    nmos_unit, pmos_unit = mos(*NMOS_UNIT[:3]), mos(*PMOS_UNIT[:3])
    nmos_row = [dummy(nmos_unit, "vss") if name is None else part(name) for name in NMOS_MIRROR]
    pmos_row = [dummy(pmos_unit, "vdd") if name is None else part(name) for name in PMOS_MIRROR]
    floor.row([dummy(nmos_unit, "vss"), *nmos_row, dummy(nmos_unit, "vss")])
    floor.row([dummy(pmos_unit, "vdd"), *pmos_row, dummy(pmos_unit, "vdd")], well="mirror")
    floor.row(list(map(part, NMOS_SWITCHES)))
    for index, names in enumerate(STARTUP):
        floor.row(list(map(part, names)), well=f"startup{index}")
    floor.row(list(map(part, OWN_WELLS)), gap=1.5)
    floor.row([*map(part, NMOS_OTHER),
               string_part(res_string("0p35", STRIPE_LENGTH, BETA_STRIPES), "rs", "vss", "vss"),
               string_part(res_string("0p35", STRIPE_LENGTH, LIFT_STRIPES), "fold", "lift", "vss")], gap=1.0)
    floor.build()

    ports_to_edge(b, floor, PORTS)
    b.keep_outline(OUTLINE)
    b.write(out)
    box = b.box()
    print(f"halec_bias: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default="build/gds/halec_bias.gds")
    build(parser.parse_args().out)

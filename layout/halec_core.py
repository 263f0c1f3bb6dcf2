"""halec_core: the seven leaf cells placed as instances and wired by hand."""

import argparse
import math
from pathlib import Path

import gdstk

from devices import MET1, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4, Rect, cut, label, rect, via_array

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"
LEAVES = ["halec_caps", "halec_chop_in", "halec_chop_fb", "halec_pseudores", "halec_stage1", "halec_stage2",
          "halec_cmfb"]
METAL_OF_LABEL = {layer[0]: layer for layer in (MET1, MET2, MET3, MET4, MET5)}

LINE = 0.5
PITCH = 1.2
GAP = 2.5             # between leaf outlines, and from a leaf to a wire beside it
EDGE = 0.5            # pins from the outline
CHOP_IN_LEFT = 30.0   # input chopper from the array's left edge

# Channel under stage 1 and stage 2, lane beside stage 2, band above the choppers; listed from the bottom or the
# left. In the channel, o1p and o1n each lie between vss and vdd, so that neither couples more to vcmfb.
CHANNEL = ["vss", "o1p", "vdd", "o1n", "vss", "vcmfb", "outp", "outn"]
LANE = ["vcm_in", "rst_sum", "vcm_out", "ib_cmfb", "vcmfb", "vdd", "outp", "outn", "vss"]

# Stage 1's demodulator clocks and vcmfb leave its left spine sideways into a lane of their own. Taken straight
# down, their columns ran beside those of o1p and o1n for 30 um and gave dem1 2.7 fF to o1n and 0.2 fF to o1p.
# The line that leaves highest lies leftmost, so that no line crosses another's stub; vcmfb keeps a spare pitch
# from the clocks.
STAGE1_SIDEWAYS = ["dem1", "dem2", "dem1_b", "dem2_b"]
BAND = ["vss", "vdd", "outp", "outn", "phi1", "phi2", "phi1_b", "phi2_b"]

# leaf ports on each core net, where the names differ
CHOP_IN_NETS = {"cina": "cin_n", "cinb": "cin_p"}
CHOP_FB_NETS = {"cfba": "cfb_p", "cfbb": "cfb_n"}

# The OTA cells label each port 0.1 um under the lowest track of its column, and end the column 0.4 um past
# its highest track. A wire that leaves a column sideways runs at one of its tracks' heights, where no other
# net's metal2 lies between the column and the spine's edge.
TRACK_ABOVE_LABEL = 0.1
COLUMN_PAST_TRACK = 0.4


class Leaf:
    """A leaf cell read from its GDS: its cells, outline and ports (the metal under each label)."""

    def __init__(self, name):
        library = gdstk.read_gds(str(GDS / f"{name}.gds"))
        self.cells = library.cells
        self.cell = next(cell for cell in library.cells if cell.name == name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.bbox = Rect(x0, y0, x1, y1)
        self.ports = {}
        for text in self.cell.labels:
            metal = METAL_OF_LABEL[text.layer]
            shapes = [polygon for polygon in self.cell.polygons
                      if (polygon.layer, polygon.datatype) == metal and polygon.contain(text.origin)]
            (sx0, sy0), (sx1, sy1) = max(shapes, key=lambda p: p.area()).bounding_box()
            self.ports[text.text] = (metal, text.origin, Rect(sx0, sy0, sx1, sy1))


class Placed:
    """A leaf placed in the top cell: mirrored left to right first if asked, then turned by quarter turns."""

    def __init__(self, top, leaf, x, y, turns=0, mirror=False):
        self.leaf, self.x, self.y, self.turns, self.mirror = leaf, x, y, turns % 4, mirror
        rotation = turns * math.pi / 2 + (math.pi if mirror else 0)
        top.add(gdstk.Reference(leaf.cell, (x, y), rotation=rotation, x_reflection=mirror))
        self.bbox = self.box(leaf.bbox)

    def point(self, x, y):
        if self.mirror:
            x = -x
        for _ in range(self.turns):
            x, y = -y, x
        return x + self.x, y + self.y

    def box(self, r):
        corners = [self.point(x, y) for x in (r.x0, r.x1) for y in (r.y0, r.y1)]
        return Rect(min(c[0] for c in corners), min(c[1] for c in corners),
                    max(c[0] for c in corners), max(c[1] for c in corners))

    def port(self, name):
        """Metal, label point and shape of a port in the top cell."""
        metal, origin, shape = self.leaf.ports[name]
        return metal, self.point(*origin), self.box(shape)

    def track(self, name, highest=False):
        """Point of an OTA-style port column at its lowest track, or at its highest."""
        _, (x, y), shape = self.leaf.ports[name]
        y = shape.y1 - COLUMN_PAST_TRACK if highest else y + TRACK_ABOVE_LABEL
        return self.point(x, y)


def at(leaf, left, bottom, turns=0, mirror=False):
    """Origin that puts a leaf's outline, once turned or mirrored, with its lower-left corner at (left, bottom)."""
    probe = Placed(gdstk.Cell("probe"), leaf, 0, 0, turns, mirror)
    return left - probe.bbox.x0, bottom - probe.bbox.y0


class Wires:
    def __init__(self, top):
        self.top = top

    def h(self, layer, y, x0, x1, width=LINE):
        x0, x1 = sorted((x0, x1))
        rect(self.top, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def v(self, layer, x, y0, y1, width=LINE):
        y0, y1 = sorted((y0, y1))
        rect(self.top, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def via(self, via, x, y, along="y"):
        cut(self.top, via, x, y, along)

    def metal5_drop(self, x, y):
        """Metal5 down to metal3 at one point, pads wide enough for metal5's minimum width."""
        via_array(self.top, VIA4, x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        cut(self.top, VIA3, x, y)

    def pin(self, net, layer, x, y):
        label(self.top, layer, net, x, y)


def build():
    leaves = {name: Leaf(name) for name in LEAVES}
    top = gdstk.Cell("halec_core")
    wires = Wires(top)
    pins = {}

    def pin(net, layer, x, y):
        wires.pin(net, layer, x, y)
        pins[net] = (x, y)

    # channel lines and the row of stage 1
    channel_y = {}
    for index, net in enumerate(CHANNEL):
        channel_y.setdefault(net, []).append(1.0 + index * PITCH)
    row_base = 1.0 + (len(CHANNEL) - 1) * PITCH + LINE / 2 + 1.0
    caps_leaf = leaves["halec_caps"]
    stage1_leaf = leaves["halec_stage1"]
    left = EDGE + 0.5
    clocks = sorted(STAGE1_SIDEWAYS, key=lambda net: -stage1_leaf.ports[net][1][1])
    left_lane = ["vcmfb", None] + clocks
    left_x = {net: left + LINE / 2 + index * PITCH for index, net in enumerate(left_lane) if net}
    stage1 = Placed(top, stage1_leaf, *at(stage1_leaf, left + len(left_lane) * PITCH + GAP, row_base))

    # summing nodes: sumn runs along the top of stage 1 on metal3, under the array's buses
    sumn_y = stage1.bbox.y1 + 1.0
    caps = Placed(top, caps_leaf, *at(caps_leaf, left, sumn_y + LINE / 2 + 1.0))
    _, (_, sump_y), sump_shape = caps.port("sump")
    _, (_, sumn_bus_y), sumn_shape = caps.port("sumn")
    stage1_sump = stage1.port("sump")[1]
    stage1_sumn = stage1.port("sumn")[1]
    stack_x = stage1_sump[0]
    if not sump_shape.x0 + 1.0 <= stack_x <= sump_shape.x1 - 1.0:
        raise RuntimeError("stage 1's sump column is not under the array's sump bus")

    wires.v(MET3, stack_x, stage1_sump[1], sump_y, width=0.4)
    wires.metal5_drop(stack_x, sump_y)
    rect(top, MET5, stack_x - 0.8, sump_shape.y0, stack_x + 0.8, sump_shape.y1)
    pin("sump", MET5, stack_x, sump_y)

    # sumn leaves its bus through metal3 under the sump bus, near the bus's right end
    drop_x = sumn_shape.x1 - 0.8
    wires.via(VIA3, drop_x, sumn_bus_y)
    wires.v(MET3, drop_x, sumn_bus_y, sumn_y)
    wires.h(MET3, sumn_y, drop_x, stage1_sumn[0])
    wires.v(MET3, stage1_sumn[0], sumn_y, stage1_sumn[1], width=0.4)
    pin("sumn", MET3, (drop_x + stage1_sumn[0]) / 2, sumn_y)

    # pseudo-resistors right of the array, on the sumn wire; the sump bus reaches them in metal5
    pseudo_leaf = leaves["halec_pseudores"]
    pseudo = Placed(top, pseudo_leaf, *at(pseudo_leaf, caps.bbox.x1 + GAP, caps.bbox.y0))
    pseudo_sump = pseudo.track("sump")
    pseudo_sumn = pseudo.track("sumn")
    wires.metal5_drop(pseudo_sump[0], sump_y)
    rect(top, MET5, sump_shape.x1 - 1.0, sump_shape.y0, pseudo_sump[0] + 0.8, sump_shape.y1)
    wires.v(MET3, pseudo_sump[0], sump_y, pseudo_sump[1], width=0.4)
    wires.v(MET3, pseudo_sumn[0], sumn_y, pseudo_sumn[1], width=0.4)

    # CMFB above them, mirrored so that its ports face the lane
    cmfb_leaf = leaves["halec_cmfb"]
    cmfb = Placed(top, cmfb_leaf, *at(cmfb_leaf, caps.bbox.x1 + GAP, pseudo.bbox.y1 + GAP, mirror=True), mirror=True)

    # lane, then stage 2
    lane_left = max(stage1.bbox.x1, cmfb.bbox.x1) + GAP
    lane_x = {net: lane_left + index * PITCH for index, net in enumerate(LANE)}
    stage2_leaf = leaves["halec_stage2"]
    stage2 = Placed(top, stage2_leaf, *at(stage2_leaf, lane_x[LANE[-1]] + LINE / 2 + GAP, row_base))

    # choppers above the array, turned a quarter clockwise: their buses run vertically, clocks and inputs up
    _, (cfbp_x, _), cfbp_strip = caps.port("cfbp_bot")
    _, (cfbn_x, _), _ = caps.port("cfbn_bot")
    chopper_bottom = caps.bbox.y1 + GAP
    fb_leaf = leaves["halec_chop_fb"]
    fb_x, fb_y = at(fb_leaf, 0, chopper_bottom, turns=-1)
    cfba_x = Placed(gdstk.Cell("probe"), fb_leaf, fb_x, fb_y, turns=-1).port("cfba")[1][0]
    chop_fb = Placed(top, fb_leaf, fb_x + cfbp_x - cfba_x, fb_y, turns=-1)
    in_leaf = leaves["halec_chop_in"]
    chop_in = Placed(top, in_leaf, *at(in_leaf, caps.bbox.x0 + CHOP_IN_LEFT, chopper_bottom, turns=-1), turns=-1)

    # Cfb bottom plates: cfba straight down onto cfbp_bot; cfbb jogs right onto cfbn_bot
    cfba_x = chop_fb.port("cfba")[1][0]
    cfbb_x = chop_fb.port("cfbb")[1][0]
    wires.v(MET3, cfba_x, chop_fb.bbox.y0, cfbp_strip.y1 - 0.3)
    jog_y = cfbp_strip.y1 + 1.0
    wires.v(MET3, cfbb_x, chop_fb.bbox.y0, jog_y)
    wires.h(MET3, jog_y, cfbb_x, cfbn_x, width=0.6)
    wires.v(MET3, cfbn_x, jog_y, cfbp_strip.y1 - 0.3, width=0.6)

    # Cin bottom plates: cina onto the metal1 bus of cinn_bot, cinb onto the metal2 bus of cinp_bot
    _, (_, cinn_y), _ = caps.port("cinn_bot")
    _, (_, cinp_y), _ = caps.port("cinp_bot")
    cina_x = chop_in.port("cina")[1][0]
    cinb_x = chop_in.port("cinb")[1][0]
    wires.v(MET3, cina_x, chop_in.bbox.y0, cinn_y)
    wires.via(VIA2, cina_x, cinn_y)
    wires.via(VIA1, cina_x, cinn_y)
    wires.v(MET3, cinb_x, chop_in.bbox.y0, cinp_y)
    wires.via(VIA2, cinb_x, cinp_y)

    # band of clock, supply and output lines above the choppers and the CMFB
    band_base = max(chop_in.bbox.y1, chop_fb.bbox.y1, cmfb.bbox.y1) + GAP
    band_y = {net: band_base + index * PITCH for index, net in enumerate(BAND)}
    top_edge = band_y[BAND[-1]] + LINE / 2 + 1.0
    band_ends = {net: [] for net in BAND}
    for chopper in (chop_in, chop_fb):
        for net in ("phi1", "phi2", "phi1_b", "phi2_b", "outp", "outn"):
            if net not in chopper.leaf.ports:
                continue
            x = chopper.port(net)[1][0]
            wires.v(MET3, x, chopper.bbox.y1, band_y[net])
            wires.via(VIA2, x, band_y[net], along="x")
            band_ends[net].append(x)
        for net in ("vss", "vdd"):
            _, (x, _), rail = chopper.port(net)
            wires.v(MET1, x, rail.y1 - 0.2, band_y[net], width=rail.width)
            wires.via(VIA1, x, band_y[net], along="x")
            band_ends[net].append(x)
    for net in ("inp", "inn"):
        x = chop_in.port(net)[1][0]
        wires.v(MET3, x, chop_in.bbox.y1, top_edge - EDGE)
        pin(net, MET3, x, top_edge - EDGE)
    for net in ("phi1", "phi2", "phi1_b", "phi2_b"):
        band_ends[net].append(left)
        pin(net, MET2, left, band_y[net])
    for net in ("vss", "vdd", "outp", "outn"):
        band_ends[net].append(lane_x[net])
        wires.via(VIA2, lane_x[net], band_y[net], along="x")
    for net, xs in band_ends.items():
        wires.h(MET2, band_y[net], min(xs), max(xs))

    # channel: stage 1 and stage 2 ports down to their lines, or to pins on the bottom edge
    channel_ends = {net: [] for net in CHANNEL}
    bottom_pins = {stage1: ["vss", "vdd", "ib_sink", "ib_ncas", "ib_pcas", "ib_tail"],
                   stage2: ["pd", "ib_stage2"]}
    for stage in (stage1, stage2):
        for net in ("vss", "vdd", "o1p", "o1n", "outp", "outn"):
            if net not in stage.leaf.ports:
                continue
            x, y = stage.track(net)
            wires.v(MET3, x, y, min(channel_y[net]), width=0.4)
            for line_y in channel_y[net]:
                wires.via(VIA2, x, line_y, along="x")
            channel_ends[net].append(x)
        for net in bottom_pins[stage]:
            x, y = stage.track(net)
            wires.v(MET3, x, y, EDGE, width=0.4)
            pin(net, MET3, x, EDGE)

    for net in left_lane:
        if not net:
            continue
        x, y = stage1.track(net)
        wires.h(MET2, y, x, left_x[net], width=0.32)
        wires.via(VIA2, x, y, along="x")
        wires.via(VIA2, left_x[net], y, along="x")
        if net == "vcmfb":
            wires.v(MET3, left_x[net], y, min(channel_y[net]))
            for line_y in channel_y[net]:
                wires.via(VIA2, left_x[net], line_y, along="x")
            channel_ends[net].append(left_x[net])
        else:
            wires.v(MET3, left_x[net], y, EDGE)
            pin(net, MET3, left_x[net], EDGE)

    # lane: vertical metal3, joined to the channel, the band and the stubs from the CMFB and the pseudo-resistors
    lane_ends = {net: [] for net in LANE}
    for net in ("vss", "vdd", "vcmfb", "outp", "outn"):
        for line_y in channel_y[net]:
            wires.via(VIA2, lane_x[net], line_y, along="x")
        channel_ends[net].append(lane_x[net])
        lane_ends[net].extend(channel_y[net])
    for net in ("vss", "vdd", "outp", "outn"):
        lane_ends[net].append(band_y[net])
    for net in ("outp", "outn", "ib_cmfb", "vcm_out", "vcm_in", "rst_sum"):
        edge = top_edge - EDGE if net in ("outp", "outn") else EDGE
        lane_ends[net].append(edge)
        pin(net, MET3, lane_x[net], edge)
    # vcm_in leaves the pseudo-resistors at its highest track, away from the sumn wire under them
    for leaf, nets in ((cmfb, ("vss", "vdd", "outp", "outn", "vcm_out", "vcmfb", "ib_cmfb")),
                       (pseudo, ("vss", "vdd", "vcm_in", "rst_sum"))):
        for net in nets:
            x, y = leaf.track(net, highest=leaf is pseudo and net == "vcm_in")
            wires.h(MET2, y, x, lane_x[net], width=0.32)
            wires.via(VIA2, x, y, along="x")
            wires.via(VIA2, lane_x[net], y, along="x")
            lane_ends[net].append(y)
    for net, ys in lane_ends.items():
        wires.v(MET3, lane_x[net], min(ys), max(ys))
    for net, xs in channel_ends.items():
        for line_y in channel_y[net]:
            wires.h(MET2, line_y, min(xs), max(xs))

    return top, leaves, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", default=str(GDS / "halec_core.gds"))
    args = parser.parse_args()
    top, leaves, pins = build()
    library = gdstk.Library("halec_core")
    library.add(top)
    names = {"halec_core"}
    for leaf in leaves.values():
        for cell in leaf.cells:
            if cell.name not in names:
                names.add(cell.name)
                library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"halec_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(pins)} pins")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write the LEF abstract and the blackbox Verilog of the halec macro from its GDS and its schematic's ports."""

import argparse
import re
import sys
from pathlib import Path

LAYERS = {66: "li1", 67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
OBSTRUCTED = ["li1", "met1", "met2", "met3", "met4", "met5"]
DRAWN, LABEL = 20, 5
VIA4 = (71, 44)
BOUNDARY = (235, 4)
SUPPLY_METALS = (71, 72)

# direction and LEF use of every port of spice/halec.spice
PORTS = {
    "vdd": ("inout", "POWER"),
    "vss": ("inout", "GROUND"),
    "inp": ("input", "SIGNAL"),
    "inn": ("input", "SIGNAL"),
    "outp": ("output", "SIGNAL"),
    "outn": ("output", "SIGNAL"),
    "en": ("input", "SIGNAL"),
    "clk_chop": ("input", "CLOCK"),
    "clk_ref": ("input", "CLOCK"),
    "ready": ("output", "SIGNAL"),
}
ANALOG = {"inp", "inn", "outp", "outn"}

# A signal pin is the last micron of its wire at the edge, with room kept clear of obstruction beside it and on the
# metals above and below, so that a router reaches it from outside. The whole wire as the pin led the global router
# into the macro, where it found no room.
PIN_DEPTH = 1.0
METAL5_SPACE = 1.6
PIN_CLEARANCE = 0.5
NOTCHED = {"met2", "met3", "met4"}


class ViewError(Exception):
    pass


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    def overlaps(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def lef(self):
        return f"RECT {self.x0:.3f} {self.y0:.3f} {self.x1:.3f} {self.y1:.3f} ;"

    def __eq__(self, other):
        return (self.x0, self.y0, self.x1, self.y1) == (other.x0, other.y0, other.x1, other.y1)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(x0, y0, x1, y1)


def schematic_ports(path, name="halec"):
    try:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}") from error
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not match:
        raise ViewError(f"no subcircuit {name} in {path}")
    return match[1].split()


def read_top(path, name="halec"):
    import gdstk

    if not Path(path).is_file():
        raise ViewError(f"no layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a file that is not GDS
        raise ViewError(f"{path} is not a GDS file: {error}") from error
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        raise ViewError(f"no cell {name} in {path}")
    return cells[0]


def outline(top):
    boxes = [box_of(p) for p in top.polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(boxes) != 1:
        raise ViewError(f"the top cell holds {len(boxes)} outlines on layer 235/4, not one")
    if (boxes[0].x0, boxes[0].y0) != (0, 0):
        raise ViewError(f"the outline starts at ({boxes[0].x0:g}, {boxes[0].y0:g}), not at the origin")
    return boxes[0]


def supply_shapes(top, seed):
    """Every metal4 and metal5 shape of the top cell joined to the seed shape through via4."""
    shapes = [(p.layer, box_of(p)) for p in top.polygons if p.layer in SUPPLY_METALS and p.datatype == DRAWN]
    vias = [box_of(p) for p in top.polygons if (p.layer, p.datatype) == VIA4]
    found = [seed]
    frontier = [seed]
    while frontier:
        layer, box = frontier.pop()
        touching = [via for via in vias if via.overlaps(box)]
        for other in shapes:
            if other in found or other[0] == layer:
                continue
            if any(via.overlaps(other[1]) for via in touching):
                found.append(other)
                frontier.append(other)
    return found


def pins(top, macro, ports):
    """{port: [(layer, Box)]} from the labels of the top cell."""
    labels = {}
    for text in top.labels:
        if text.texttype == LABEL and text.layer in METALS:
            labels.setdefault(text.text, []).append(text)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise ViewError(f"no label for port {', '.join(missing)} in the top cell")
    extra = sorted(set(labels) - set(ports))
    if extra:
        raise ViewError(f"labels {', '.join(extra)} name no port of the schematic")

    found = {}
    for port in ports:
        text = labels[port][0]
        shapes = [box_of(p) for p in top.polygons
                  if p.layer == text.layer and p.datatype == DRAWN and p.contain(text.origin)]
        if not shapes:
            raise ViewError(f"the label of {port} lies on no drawn {METALS[text.layer]} shape of the top cell")
        shape = max(shapes, key=lambda box: (box.x1 - box.x0) * (box.y1 - box.y0))
        if PORTS[port][1] in ("POWER", "GROUND"):
            found[port] = [(METALS[layer], box) for layer, box in supply_shapes(top, (text.layer, shape))]
            continue
        if shape.y0 <= macro.y0:
            shape = Box(shape.x0, macro.y0, shape.x1, min(shape.y1, macro.y0 + PIN_DEPTH))
        elif shape.y1 >= macro.y1:
            shape = Box(shape.x0, max(shape.y0, macro.y1 - PIN_DEPTH), shape.x1, macro.y1)
        else:
            raise ViewError(f"pin {port} does not reach the bottom or top edge")
        found[port] = [(METALS[text.layer], shape)]
    return found


def pin_notch(box, macro):
    """A pin's box widened on both sides and carried out to the edge it meets, never further in."""
    if box.y0 <= macro.y0:
        return Box(max(box.x0 - PIN_CLEARANCE, macro.x0), macro.y0, min(box.x1 + PIN_CLEARANCE, macro.x1), box.y1)
    return Box(max(box.x0 - PIN_CLEARANCE, macro.x0), box.y0, min(box.x1 + PIN_CLEARANCE, macro.x1), macro.y1)


def metal5_blockage(top, macro):
    """Every block that holds metal4 or metal5, and the top cell's metal5 widened by metal5's spacing.

    The rest of metal5 is left open, so that an integrator's metal5 supply grid can cross the macro and meet the
    metal4 straps of vdd and vss, which are pins. Metal5 over the core would bring the supply's noise onto the
    summing nodes' metal4 plates, and the core holds metal4 and metal5, so it stays blocked.
    """
    boxes = []
    for reference in top.references:
        if any(reference.cell.get_polygons(layer=layer, datatype=DRAWN) for layer in SUPPLY_METALS):
            (x0, y0), (x1, y1) = reference.bounding_box()
            boxes.append(Box(x0, y0, x1, y1))
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == (72, DRAWN):
            box = box_of(polygon)
            boxes.append(Box(max(box.x0 - METAL5_SPACE, macro.x0), max(box.y0 - METAL5_SPACE, macro.y0),
                             min(box.x1 + METAL5_SPACE, macro.x1), min(box.y1 + METAL5_SPACE, macro.y1)))
    return boxes


def obstructions(macro, signal_pins, metal5):
    """Per layer, the outline less a notch around each signal pin on that layer; pins sit on the bottom or top edge.
    Metal5 is blocked only where the macro uses it."""
    result = {}
    for layer in OBSTRUCTED[:-1]:
        notches = [pin_notch(box, macro) for pin in signal_pins.values() for _, box in pin if layer in NOTCHED]
        if not notches:
            result[layer] = [macro]
            continue
        low = [notch for notch in notches if notch.y0 <= macro.y0]
        high = [notch for notch in notches if notch.y1 >= macro.y1]
        low_top = max((notch.y1 for notch in low), default=macro.y0)
        high_bottom = min((notch.y0 for notch in high), default=macro.y1)
        boxes = [Box(macro.x0, low_top, macro.x1, high_bottom)]
        for band, y0, y1 in ((low, macro.y0, low_top), (high, high_bottom, macro.y1)):
            x = macro.x0
            for notch in sorted(band, key=lambda box: box.x0):
                if notch.x0 > x:
                    boxes.append(Box(x, y0, notch.x0, y1))
                if notch.y1 < y1 and band is low:
                    boxes.append(Box(notch.x0, notch.y1, notch.x1, y1))
                if notch.y0 > y0 and band is high:
                    boxes.append(Box(notch.x0, y0, notch.x1, notch.y0))
                x = max(x, notch.x1)
            if x < macro.x1:
                boxes.append(Box(x, y0, macro.x1, y1))
        result[layer] = [box for box in boxes if box.x1 > box.x0 and box.y1 > box.y0]
    result["met5"] = metal5
    return result


def lef_text(macro, found, obstructed, source):
    lines = [f"# halec: generated by scripts/halec_views.py from {source}, do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO halec", "  CLASS BLOCK ;", "  FOREIGN halec 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {macro.x1:.3f} BY {macro.y1:.3f} ;"]
    for port, shapes in found.items():
        direction, use = PORTS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction.upper()} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in shapes}):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {box.lef()}" for shape_layer, box in shapes if shape_layer == layer]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, boxes in obstructed.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {box.lef()}" for box in boxes]
    lines += ["  END", "END halec", "", "END LIBRARY", ""]
    return "\n".join(lines)


def verilog_text(ports, source):
    lines = [f"// halec: generated by scripts/halec_views.py from {source}, do not edit",
             "// Analog macro: inp, inn, outp and outn are analog, and the supplies appear with USE_POWER_PINS.",
             "(* blackbox *)", "module halec ("]
    entries = []
    for port in ports:
        direction = PORTS[port][0]
        entry = f"    {direction:<6} wire {port}"
        if PORTS[port][1] in ("POWER", "GROUND"):
            entry = f"`ifdef USE_POWER_PINS\n{entry},\n`endif"
        entries.append(entry)
    body = []
    for index, entry in enumerate(entries):
        last = index == len(entries) - 1
        body.append(entry if entry.endswith("`endif") or last else entry + ",")
    lines += body + [");", "endmodule", ""]
    return "\n".join(lines)


def write_views(gds, schematic, lef, verilog):
    ports = schematic_ports(schematic)
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise ViewError(f"ports {', '.join(unknown)} of the schematic have no direction here")
    top = read_top(gds)
    macro = outline(top)
    found = pins(top, macro, ports)
    signal = {port: shapes for port, shapes in found.items() if PORTS[port][1] not in ("POWER", "GROUND")}
    text = lef_text(macro, found, obstructions(macro, signal, metal5_blockage(top, macro)), Path(gds).as_posix())
    for path, content in ((lef, text), (verilog, verilog_text(ports, Path(schematic).as_posix()))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    return macro, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default="spice/halec.spice")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--verilog", required=True)
    args = parser.parse_args(argv)
    try:
        macro, found = write_views(args.gds, args.schematic, args.lef, args.verilog)
    except ViewError as error:
        print(f"halec_views: error: {error}", file=sys.stderr)
        return 1
    print(f"halec: {macro.x1:.2f} x {macro.y1:.2f} um")
    for port, shapes in found.items():
        layer, box = shapes[0]
        where = f"{layer} ({box.x0:.2f}, {box.y0:.2f}) to ({box.x1:.2f}, {box.y1:.2f})"
        print(f"  {port:<9} {where}" + (f" and {len(shapes) - 1} more shapes" if len(shapes) > 1 else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

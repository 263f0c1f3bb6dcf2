#!/usr/bin/env python3
"""Write the LEF abstract and the blackbox Verilog of the halec macro from its GDS, its flat extraction and its
schematic's ports."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
OBSTRUCTED = ["li1", "met1", "met2", "met3", "met4", "met5"]
DRAWN, LABEL, PIN = 20, 5, 16
BOUNDARY = (235, 4)
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
SITE = "unithd"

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
SUPPLY = ("POWER", "GROUND")

# A signal pin is kept clear of obstruction beside it and on the metals above and below, so that a router reaches it
# from outside.
PIN_CLEARANCE = 0.5
NOTCHED = {"met2", "met3", "met4"}
METAL5_SPACE = 1.6


class ViewError(Exception):
    pass


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    def overlaps(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def bloated(self, margin, limit):
        return Box(max(self.x0 - margin, limit.x0), max(self.y0 - margin, limit.y0),
                   min(self.x1 + margin, limit.x1), min(self.y1 + margin, limit.y1))

    def lef(self):
        return f"RECT {self.x0:.3f} {self.y0:.3f} {self.x1:.3f} {self.y1:.3f} ;"

    def __eq__(self, other):
        return (self.x0, self.y0, self.x1, self.y1) == (other.x0, other.y0, other.x1, other.y1)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(x0, y0, x1, y1)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ViewError(f"cannot read {what} {path}: {error.strerror}") from error


def schematic_ports(path, name="halec"):
    text = re.sub(r"\n\+", " ", read_text(path, "schematic"))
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


# the platform's grid
def read_tracks(path):
    """{layer: (x offset, x pitch, y offset, y pitch)} from the platform's make_tracks.tcl."""
    tracks = {}
    for number, line in enumerate(read_text(path, "track file").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
                             r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*", line)
        if not match:
            raise ViewError(f"{path}:{number}: not a make_tracks line: {line.strip()}")
        try:
            tracks[match[1]] = tuple(float(value) for value in match.groups()[1:])
        except ValueError as error:
            raise ViewError(f"{path}:{number}: {error}") from error
    if not tracks:
        raise ViewError(f"no tracks in {path}")
    return tracks


def read_site(path, name=SITE):
    match = re.search(rf"^SITE\s+{name}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", read_text(path, "technology LEF"),
                      re.M | re.S)
    if not match:
        raise ViewError(f"no site {name} with a size in {path}")
    return float(match[1]), float(match[2])


def on_grid(value, offset, pitch):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) < 1e-6


def check_grid(macro, found, tracks, site):
    """The outline on the site grid and on every pin layer's pitch, every signal pin's centre on its layer's tracks.
    Then a pin on a track stays on one in every orientation that SYMMETRY X Y allows."""
    problems = []
    for size, step, axis in ((macro.x1, site[0], "width"), (macro.y1, site[1], "height")):
        if not on_grid(size, 0, step):
            problems.append(f"the {axis} {size:.3f} is no whole number of sites of {step:g}")
    for port, shapes in found.items():
        if PORTS[port][1] in SUPPLY:
            continue
        for layer, box in shapes:
            if layer not in tracks:
                problems.append(f"{port} is on {layer}, which has no tracks")
                continue
            x_offset, x_pitch, y_offset, y_pitch = tracks[layer]
            for size, pitch, axis in ((macro.x1, x_pitch, "width"), (macro.y1, y_pitch, "height")):
                if not on_grid(size, 0, pitch):
                    problems.append(f"the {axis} {size:.3f} is no whole number of {layer} pitches of {pitch:g}")
            x, y = (box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2
            if not (on_grid(x, x_offset, x_pitch) and on_grid(y, y_offset, y_pitch)):
                problems.append(f"{port} has its centre ({x:.3f}, {y:.3f}) off the {layer} tracks")
    if problems:
        raise ViewError("; ".join(dict.fromkeys(problems)))


# pins
def pins(top, macro, ports):
    """{port: [(layer, Box)]}: the top cell's pin-purpose shapes, each named by a label on it."""
    drawn = {layer: [box_of(p) for p in top.polygons if (p.layer, p.datatype) == (layer, DRAWN)] for layer in METALS}
    shapes = {layer: [box_of(p) for p in top.polygons if (p.layer, p.datatype) == (layer, PIN)] for layer in METALS}
    named = {}
    for text in top.labels:
        if text.layer not in METALS or text.texttype not in (LABEL, PIN):
            continue
        if text.text not in ports:
            raise ViewError(f"label {text.text} names no port of the schematic")
        x, y = text.origin
        under = [box for box in shapes[text.layer] if box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1]
        if not under:
            raise ViewError(f"the label of {text.text} lies on no {METALS[text.layer]} pin shape")
        for box in under:
            if not any(box.x0 >= metal.x0 and box.x1 <= metal.x1 and box.y0 >= metal.y0 and box.y1 <= metal.y1
                       for metal in drawn[text.layer]):
                raise ViewError(f"the pin shape of {text.text} at {box} is on no drawn {METALS[text.layer]}")
            other = named.setdefault((text.layer, round(box.x0, 4), round(box.y0, 4)), (text.text, box))[0]
            if other != text.text:
                raise ViewError(f"one pin shape carries the labels {other} and {text.text}")
    unnamed = [box for layer, boxes in shapes.items() for box in boxes
               if (layer, round(box.x0, 4), round(box.y0, 4)) not in named]
    if unnamed:
        raise ViewError(f"pin shape {unnamed[0]} carries no label")

    found = {port: [] for port in ports}
    for (layer, _, _), (port, box) in sorted(named.items()):
        found[port].append((METALS[layer], box))
    missing = [port for port in ports if not found[port]]
    if missing:
        raise ViewError(f"no pin shape for port {', '.join(missing)} in the top cell")
    for port in ports:
        if PORTS[port][1] in SUPPLY:
            continue
        if len(found[port]) != 1:
            raise ViewError(f"signal pin {port} has {len(found[port])} pin shapes, not one")
        box = found[port][0][1]
        if box.y0 > macro.y0 and box.y1 < macro.y1:
            raise ViewError(f"pin {port} does not reach the bottom or top edge")
    return found


# antenna data from the flat extraction
def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[munpfk])?", text.lower())
    if not match:
        raise ValueError(text)
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def antenna(path, nets):
    """{net: (gate area, diffusion area)} in um2: the gates each net drives and the drains and sources it touches,
    from Magic's flat extraction (sizes in um, areas in um2, one device a finger)."""
    text = re.sub(r"\n\+", " ", read_text(path, "extraction"))
    areas = {net: [0.0, 0.0] for net in nets}
    devices = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ViewError(f"{path}:{number}: no kit device in {line.strip()}")
        model = fields[models[0]]
        terminals = fields[1:models[0]]
        if model.startswith(("sky130_fd_pr__cap_", "sky130_fd_pr__res_")):
            continue
        if not re.search(r"fet_", model):
            if set(terminals) & set(nets):
                raise ViewError(f"{path}:{number}: {model} on a pin, which the antenna data does not cover")
            continue
        if len(terminals) != 4:
            raise ViewError(f"{path}:{number}: a transistor with {len(terminals)} terminals")
        try:
            values = {key: spice_number(value) for key, value in
                      (field.split("=", 1) for field in fields[models[0] + 1:] if "=" in field)}
            w, l = values["w"], values["l"]
        except (KeyError, ValueError) as error:
            raise ViewError(f"{path}:{number}: unreadable size {error} in {line.strip()}") from error
        drain, gate, source, _ = terminals
        devices += 1
        if gate in areas:
            areas[gate][0] += w * l
        for net, key in ((drain, "ad"), (source, "as")):
            if net in areas:
                if key not in values:
                    raise ViewError(f"{path}:{number}: no {key} on a transistor at pin {net}")
                areas[net][1] += values[key]
    if not devices:
        raise ViewError(f"no transistor in {path}")
    untouched = [net for net, (gate, diffusion) in areas.items() if gate == 0 and diffusion == 0]
    if untouched:
        raise ViewError(f"pin {', '.join(untouched)} reaches no gate or diffusion in {path}")
    return {net: tuple(values) for net, values in areas.items()}


# obstructions
def pin_notch(box, macro):
    """A pin's box widened on both sides and carried out to the edge it meets, never further in."""
    if box.y0 <= macro.y0:
        return Box(max(box.x0 - PIN_CLEARANCE, macro.x0), macro.y0, min(box.x1 + PIN_CLEARANCE, macro.x1), box.y1)
    return Box(max(box.x0 - PIN_CLEARANCE, macro.x0), box.y0, min(box.x1 + PIN_CLEARANCE, macro.x1), macro.y1)


def metal5_blockage(top, macro, supply):
    """Metal5 blocked all over but in the strips beside the left and right edges that hold the supply pins, and there
    around the top cell's own metal5, widened by metal5's spacing.

    An integrator's metal5 grid then meets the macro only over its supply pins, where its via4 cuts land, and stays
    off the core, whose summing-node plates are on metal4.
    """
    left = max((box.x1 for _, box in supply if box.x1 < (macro.x0 + macro.x1) / 2), default=macro.x0)
    right = min((box.x0 for _, box in supply if box.x0 > (macro.x0 + macro.x1) / 2), default=macro.x1)
    middle = Box(left + 2 * METAL5_SPACE, macro.y0, right - 2 * METAL5_SPACE, macro.y1)
    boxes = [middle]
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == (72, DRAWN):
            box = box_of(polygon)
            if box.x0 < middle.x0 or box.x1 > middle.x1:
                boxes.append(box.bloated(METAL5_SPACE, macro))
    return boxes


def obstructions(macro, signal_pins, metal5):
    """Per layer, the outline less a notch around each signal pin on that layer; pins sit on the bottom or top edge."""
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


def lef_text(macro, found, areas, obstructed, source):
    lines = [f"# halec: generated by scripts/halec_views.py from {source}, do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO halec", "  CLASS BLOCK ;", "  FOREIGN halec 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {macro.x1:.3f} BY {macro.y1:.3f} ;", "  SYMMETRY X Y ;"]
    for port, shapes in found.items():
        direction, use = PORTS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction.upper()} ;", f"    USE {use} ;"]
        if port in areas:
            gate, diffusion = areas[port]
            layer = shapes[0][0]
            lines += [f"    ANTENNAGATEAREA {gate:.4f} LAYER {layer} ;",
                      f"    ANTENNADIFFAREA {diffusion:.4f} LAYER {layer} ;"]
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
        if PORTS[port][1] in SUPPLY:
            entry = f"`ifdef USE_POWER_PINS\n{entry},\n`endif"
        entries.append(entry)
    body = []
    for index, entry in enumerate(entries):
        last = index == len(entries) - 1
        body.append(entry if entry.endswith("`endif") or last else entry + ",")
    lines += body + [");", "endmodule", ""]
    return "\n".join(lines)


def write_views(gds, schematic, extracted, lef, verilog, tracks=PLATFORM / "make_tracks.tcl",
                tech_lef=PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"):
    ports = schematic_ports(schematic)
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise ViewError(f"ports {', '.join(unknown)} of the schematic have no direction here")
    top = read_top(gds)
    macro = outline(top)
    found = pins(top, macro, ports)
    check_grid(macro, found, read_tracks(tracks), read_site(tech_lef))
    signal = {port: shapes for port, shapes in found.items() if PORTS[port][1] not in SUPPLY}
    supply = [shape for port, shapes in found.items() if PORTS[port][1] in SUPPLY for shape in shapes]
    areas = antenna(extracted, list(signal))
    obstructed = obstructions(macro, signal, metal5_blockage(top, macro, supply))
    text = lef_text(macro, found, areas, obstructed, Path(gds).as_posix())
    for path, content in ((lef, text), (verilog, verilog_text(ports, Path(schematic).as_posix()))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    return macro, found, areas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default="spice/halec.spice")
    parser.add_argument("--extracted", default="build/extracted/halec.spice", help="Magic's flat extraction")
    parser.add_argument("--tracks", default=str(PLATFORM / "make_tracks.tcl"))
    parser.add_argument("--tech-lef", default=str(PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"))
    parser.add_argument("--lef", required=True)
    parser.add_argument("--verilog", required=True)
    args = parser.parse_args(argv)
    try:
        macro, found, areas = write_views(args.gds, args.schematic, args.extracted, args.lef, args.verilog,
                                          args.tracks, args.tech_lef)
    except ViewError as error:
        print(f"halec_views: error: {error}", file=sys.stderr)
        return 1
    print(f"halec: {macro.x1:.2f} x {macro.y1:.2f} um")
    for port, shapes in found.items():
        layer, box = shapes[0]
        where = f"{layer} ({box.x0:.2f}, {box.y0:.2f}) to ({box.x1:.2f}, {box.y1:.2f})"
        more = f" and {len(shapes) - 1} more shapes" if len(shapes) > 1 else ""
        gate = f", gate {areas[port][0]:.3f} um2, diffusion {areas[port][1]:.3f} um2" if port in areas else ""
        print(f"  {port:<9} {where}{more}{gate}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

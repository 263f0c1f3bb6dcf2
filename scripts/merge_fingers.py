#!/usr/bin/env python3
"""Merges the fingers of an extracted cell into one transistor for each of its schematic's, named as there.

The fingers of a transistor share their nets, so one device of the summed width and as
many fingers (nf), with the summed junction areas on each net, is the same circuit to
ngspice at a fraction of the cost, and noise and operating points can be read by the
schematic's names. Fully shorted dummies are dropped. Capacitors, resistors and
everything else pass through unchanged.
"""
import argparse
import re
import sys
from pathlib import Path

FET = re.compile(r"^(sky130_fd_pr__[np]fet\w*)$")


class MergeError(Exception):
    """An extracted netlist that cannot be read."""


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    """A SPICE number with its scale suffix (Magic writes a perimeter over 1000 um as 1.00789k)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_fet(line):
    """(name, drain, gate, source, body, model, {parameter: value}) of a transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not FET.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise MergeError(f"not a parameter: {field!r} in {line!r}")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError:
            raise MergeError(f"not a number: {field!r} in {line!r}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def schematic_devices(text, cell):
    """Transistors of one subcircuit of a schematic: [(name, drain, gate, source, body, model, w, l)]."""
    inside, found, devices = False, False, []
    for line in join_continuations(text):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == cell
            found |= inside
            continue
        if inside and fields and fields[0].lower().startswith(".ends"):
            inside = False
        fet = parse_fet(line.split("$")[0]) if inside else None
        if fet:
            name, drain, gate, source, body, model, parameters = fet
            devices.append((name, drain, gate, source, body, model, parameters["w"], parameters["l"]))
    if not found:
        raise MergeError(f"no subcircuit {cell} in the schematic")
    return devices


def name_by_schematic(text, schematic_text):
    """The extracted netlist with one transistor for each schematic transistor, named as there.

    Fingers are matched to schematic transistors by model, length, gate, body and the
    drain and source nets; a net that only one side names (an internal node of a series
    stack, say) matches any net. Within a group of equal candidates the fingers are dealt
    out until each transistor has its width, so the circuit is the same whichever of two
    identical units a finger goes to. Fully shorted dummies are dropped.
    """
    lines = join_continuations(text)
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise MergeError("no .subckt in the extracted netlist")
    cell = header[1]
    wanted = schematic_devices(schematic_text, cell)
    extracted = []
    for line in lines:
        fet = parse_fet(line)
        if fet and not (fet[1] == fet[2] == fet[3] == fet[4]):
            extracted.append(fet)
    nets_extracted = {net for fet in extracted for net in fet[1:5]}
    nets_schematic = {net for device in wanted for net in device[1:5]}

    def known(net, others):
        return net if net in others else "?"

    def signature(model, gate, body, drain, source, length, others):
        ends = sorted((known(drain, others), known(source, others)))
        return model, known(gate, others), known(body, others), tuple(ends), round(length, 4)

    pool = {}
    for fet in extracted:
        name, drain, gate, source, body, model, parameters = fet
        key = signature(model, gate, body, drain, source, parameters["l"], nets_schematic)
        pool.setdefault(key, []).append(fet)
    out_devices = []
    for name, drain, gate, source, body, model, width, length in wanted:
        key = signature(model, gate, body, drain, source, length, nets_extracted)
        fingers = pool.get(key, [])
        taken, total = [], 0.0
        while fingers and total < width * 0.995:
            finger = fingers.pop(0)
            taken.append(finger)
            total += finger[6]["w"]
        if not taken or abs(total - width) > 0.01 * width:
            raise MergeError(f"{cell}: no fingers add up to {name} ({model}, w={width:g}, l={length:g})")
        out_devices.append((name, taken))
    leftover = [fet[0] for fingers in pool.values() for fet in fingers]
    if leftover:
        raise MergeError(f"{cell}: extracted transistors that match no schematic transistor: {leftover[:6]}")

    out = []
    for line in lines:
        if parse_fet(line):
            continue
        if line.lower().startswith(".ends"):
            for name, taken in out_devices:
                out.append(device_line(name, taken))
        out.append(line)
    return "\n".join(out) + "\n", len(extracted), len(out_devices)


def merge_parallel(text):
    """The extracted netlist with every set of parallel fingers (same nets, length and width) as one device."""
    lines = join_continuations(text)
    groups, before = {}, 0
    for line in lines:
        fet = parse_fet(line)
        if not fet:
            continue
        before += 1
        name, drain, gate, source, body, model, parameters = fet
        if drain == gate == source == body:
            continue
        key = (model, gate, body, frozenset((drain, source)), parameters["l"], parameters["w"])
        groups.setdefault(key, []).append(fet)
    out = []
    for line in lines:
        if parse_fet(line):
            continue
        if line.lower().startswith(".ends"):
            out.extend(device_line(fingers[0][0], fingers) for fingers in groups.values())
            groups = {}
        out.append(line)
    if groups:
        raise MergeError("transistors after the last .ends")
    return "\n".join(out) + "\n", before, sum(1 for line in out if parse_fet(line))


def device_line(name, fingers):
    """One transistor from fingers that share gate and body, with their areas on each of its two nets."""
    _, drain, gate, source, body, model, first = fingers[0]
    area, perimeter, width = {}, {}, 0.0
    for _, d, _, s, _, _, parameters in fingers:
        if {d, s} != {drain, source}:
            raise MergeError(f"{name}: fingers on different nets")
        width += parameters["w"]
        for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
            area[net] = area.get(net, 0.0) + parameters.get(a, 0.0)
            perimeter[net] = perimeter.get(net, 0.0) + parameters.get(p, 0.0)
    if drain == source:
        area[source], perimeter[source] = 0.0, 0.0
    return (f"{name} {drain} {gate} {source} {body} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
            f"as={area.get(source, 0.0):.6g} ps={perimeter.get(source, 0.0):.6g} w={width:.6g} "
            f"l={first['l']:g} nf={len(fingers)}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("-o", "--out", required=True)
    how = parser.add_mutually_exclusive_group(required=True)
    how.add_argument("--schematic", help="the cell's schematic, whose transistors name the result")
    how.add_argument("--parallel", action="store_true", help="merge parallel fingers of equal width only")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.extracted).read_text()
        if arguments.parallel:
            merged, before, after = merge_parallel(text)
        else:
            merged, before, after = name_by_schematic(text, Path(arguments.schematic).read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    if after == 0 and before:
        print("merge_fingers.py: every transistor was dropped", file=sys.stderr)
        return 1
    header = f"* merged by scripts/merge_fingers.py from {arguments.extracted}: {before} transistors into {after}\n"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(header + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted cell into one device each and drops fully shorted dummies.

The fingers of a matched device share their nets, so one device of the summed width and
as many fingers (nf), with the summed junction areas on each net, is the same circuit to
ngspice at a fraction of the cost. Fingers of unequal width are refused. Capacitors,
resistors and everything else pass through unchanged.
"""
import argparse
import re
import sys
from pathlib import Path

FET = re.compile(r"^(sky130_fd_pr__[np]fet\w*)$")
SIZE = ("ad", "as", "pd", "ps", "w")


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
            parameters[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"not a number: {field!r} in {line!r}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(text):
    """The netlist with parallel fingers merged; returns (text, devices before, devices after)."""
    out, groups, order = [], {}, []
    before = 0
    for line in join_continuations(text):
        fet = parse_fet(line)
        if fet is None:
            if line.lower().startswith(".ends"):
                out.extend(finish(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model, parameters = fet
        if drain == gate == source == body:
            continue
        extra = {k: v for k, v in parameters.items() if k not in SIZE + ("l",)}
        key = (model, gate, body, frozenset((drain, source)), parameters["l"], tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, source], "w": 0.0, "fingers": 0, "area": {},
                           "perimeter": {}, "extra": extra}
            order.append(key)
        group = groups[key]
        if group["fingers"] and abs(parameters["w"] - group["w"] / group["fingers"]) > 1e-6:
            raise MergeError(f"{name} is {parameters['w']:g} um wide, unlike the other fingers of {group['name']}")
        group["w"] += parameters["w"]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + parameters.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + parameters.get(perimeter, 0.0)
    if order:
        raise MergeError("transistors after the last .ends")
    after = sum(1 for line in out if parse_fet(line))
    return "\n".join(out) + "\n", before, after


def finish(groups, order):
    lines = []
    for key in order:
        model, gate, body, _, length, _ = key
        group = groups[key]
        drain, source = group["nets"]
        extra = " ".join(f"{k}={v:g}" for k, v in group["extra"].items())
        line = (f"{group['name']} {drain} {gate} {source} {body} {model} "
                f"ad={group['area'][drain]:.6g} pd={group['perimeter'][drain]:.6g} "
                f"as={group['area'].get(source, 0.0) if source != drain else 0.0:.6g} "
                f"ps={group['perimeter'].get(source, 0.0) if source != drain else 0.0:.6g} "
                f"w={group['w']:.6g} l={length:g} nf={group['fingers']}")
        lines.append(line + (" " + extra if extra else ""))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("-o", "--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.extracted).read_text()
        merged, before, after = merge(text)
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

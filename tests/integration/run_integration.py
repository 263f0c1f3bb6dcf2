#!/usr/bin/env python3
"""halec_top through the stock OpenROAD flow with halec as a hard macro; reports the route, the macro's pins and
the power grid's cuts inside the macro."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
from run_flow import FlowError, drc_violations, read_report  # noqa: E402

CONFIG = ROOT / "tests" / "integration" / "config.mk"
DESIGN = "halec_top"
PLATFORM = "sky130hd"
MACRO = "u_halec"
VIEWS = [ROOT / "build" / "lef" / "halec.lef", ROOT / "build" / "verilog" / "halec.v", ROOT / "build" / "gds" / "halec.gds"]
SUPPLY_USES = ("POWER", "GROUND")


def macro_pins(lef_text):
    """Signal pins of the macro's LEF."""
    pins = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", lef_text, re.M | re.S):
        if not re.search(r"USE (POWER|GROUND)", body):
            pins.append(name)
    if not pins:
        raise FlowError("no signal pin in the macro's LEF")
    return pins


def routed_pins(def_text):
    """{macro pin: routed} from the NETS section of a DEF; a net counts as routed when it holds wires."""
    section = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", def_text, re.M | re.S)
    if not section:
        raise FlowError("no NETS section in the final DEF")
    found = {}
    for net in section[1].split(";"):
        for pin in re.findall(rf"\(\s*{MACRO}\s+(\S+)\s*\)", net):
            found[pin] = bool(re.search(r"\+ ROUTED\s+met", net))
    return found


def lef_macro(lef_text):
    """(width, height, {pin: (use, [(layer, (x0, y0, x1, y1))])}) of the macro's LEF."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef_text, re.M)
    if not size:
        raise FlowError("no SIZE in the macro's LEF")
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", lef_text, re.M | re.S):
        use = re.search(r"USE (\S+) ;", body)
        shapes, layer = [], None
        for line in body.splitlines():
            if match := re.match(r"\s*LAYER (\S+) ;", line):
                layer = match[1]
            elif match := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
                shapes.append((layer, tuple(float(value) for value in match.groups())))
        if not use or not shapes:
            raise FlowError(f"pin {name} of the macro's LEF has no USE or no RECT")
        pins[name] = (use[1], shapes)
    return float(size[1]), float(size[2]), pins


def placed_box(def_text, width, height):
    """(x0, y0, x1, y1, orientation) of the macro in the DEF, in um."""
    match = re.search(rf"^\s*- {MACRO} \S+ \+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\S+) ;", def_text, re.M)
    if not match:
        raise FlowError(f"no placed {MACRO} in the final DEF")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    if not units:
        raise FlowError("no UNITS in the final DEF")
    scale = int(units[1])
    x, y, orientation = int(match[1]) / scale, int(match[2]) / scale, match[3]
    if orientation not in ("N", "S", "FN", "FS"):
        raise FlowError(f"{MACRO} is placed turned ({orientation}), which its LEF does not allow")
    return x, y, x + width, y + height, orientation, scale


def to_die(rect, box):
    """A rectangle of the macro's LEF in the die, for an orientation that SYMMETRY X Y allows."""
    x0, y0, x1, y1, orientation, _ = box
    width, height = x1 - x0, y1 - y0
    left, bottom, right, top = rect
    if orientation in ("S", "FN"):
        left, right = width - right, width - left
    if orientation in ("S", "FS"):
        bottom, top = height - top, height - bottom
    return x0 + left, y0 + bottom, x0 + right, y0 + top


def pins_off_track(lef_text, def_text):
    """Signal pins of the macro whose centre, placed in the die, lies off a track of its layer in either direction."""
    width, height, pins = lef_macro(lef_text)
    box = placed_box(def_text, width, height)
    scale = box[5]
    tracks = {}
    for axis, start, step, layer in re.findall(r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+) ;", def_text,
                                               re.M):
        tracks.setdefault(layer, {})[axis] = (int(start), int(step))
    off = []
    for name, (use, shapes) in pins.items():
        if use in SUPPLY_USES:
            continue
        for layer, rect in shapes:
            if set(tracks.get(layer, {})) != {"X", "Y"}:
                raise FlowError(f"no TRACKS of {layer} in the final DEF")
            x0, y0, x1, y1 = to_die(rect, box)
            centre = {"X": round((x0 + x1) / 2 * scale), "Y": round((y0 + y1) / 2 * scale)}
            if any((centre[axis] - start) % step for axis, (start, step) in tracks[layer].items()):
                off.append(name)
    return off


def macro_vias(lef_text, def_text):
    """Cuts of the power grid inside the macro's outline: (on its supply pins, elsewhere), each {via layer: cuts}."""
    width, height, pins = lef_macro(lef_text)
    box = placed_box(def_text, width, height)
    scale = box[5]
    supply = [to_die(rect, box) for use, shapes in pins.values() if use in SUPPLY_USES for _, rect in shapes]
    section = re.search(r"^VIAS \d+ ;\n(.*?)^END VIAS", def_text, re.M | re.S)
    special = re.search(r"^SPECIALNETS \d+ ;\n(.*?)^END SPECIALNETS", def_text, re.M | re.S)
    if not section or not special:
        raise FlowError("no VIAS or no SPECIALNETS in the final DEF")
    vias = {}
    for name, body in re.findall(r"^\s*- (\S+)(.*?);\s*$", section[1], re.M):
        layers = re.search(r"\+ LAYERS \S+ (\S+) \S+", body)
        if not layers:
            raise FlowError(f"via {name} of the final DEF has no LAYERS")
        rows = re.search(r"\+ ROWCOL (\d+) (\d+)", body)
        vias[name] = (layers[1], int(rows[1]) * int(rows[2]) if rows else 1)
    on_pins, elsewhere = {}, {}
    for x, y, name in re.findall(r"\( (-?\d+) (-?\d+) \) (\S+)", special[1]):
        if name not in vias:
            continue
        x, y = int(x) / scale, int(y) / scale
        if not (box[0] < x < box[2] and box[1] < y < box[3]):
            continue
        layer, cuts = vias[name]
        found = on_pins if any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in supply) else elsewhere
        found[layer] = found.get(layer, 0) + cuts
    return on_pins, elsewhere


def flow_warnings(logs):
    """Warnings of pins that the flow could not align or reach on a track, from every log of the run."""
    found = []
    for log in sorted(Path(logs).glob("*.log")):
        found += [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if re.search(r"\b(MPL-0002|DRT-0419)\b", line)]
    return found


def check_pins(lef_text, def_text):
    pins = macro_pins(lef_text)
    routed = routed_pins(def_text)
    missing = [pin for pin in pins if pin not in routed]
    if missing:
        raise FlowError(f"macro pins on no net: {', '.join(missing)}")
    open_pins = [pin for pin in pins if not routed[pin]]
    if open_pins:
        raise FlowError(f"macro pins on nets without wires: {', '.join(open_pins)}")
    return pins


def run(work, cores):
    if ROOT in work.parents or work == ROOT:
        raise FlowError(f"{work} lies inside the repository")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    missing = [str(path) for path in VIEWS if not path.is_file()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}: make views writes them")
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"HALEC_ROOT={ROOT}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow failed with status {status}, see {work / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("TMPDIR", "/tmp")) / "halec_integration",
                        help="run folder, outside the repository")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    base = Path(PLATFORM) / DESIGN / "base"
    try:
        if not args.reports_only:
            run(work, args.cores)
        violations = drc_violations(read_report(work / "reports" / base / "5_route_drc.rpt"),
                                    read_report(work / "logs" / base / "5_2_route.log"))
        lef_text, def_text = read_report(VIEWS[0]), read_report(work / "results" / base / "6_final.def")
        pins = check_pins(lef_text, def_text)
        off_track = pins_off_track(lef_text, def_text)
        on_pins, elsewhere = macro_vias(lef_text, def_text)
        if not (work / "logs" / base).is_dir():
            raise FlowError(f"missing {work / 'logs' / base}")
        warnings = flow_warnings(work / "logs" / base)
        if not (work / "results" / base / "6_final.gds").is_file():
            raise FlowError(f"missing {work / 'results' / base / '6_final.gds'}")
    except FlowError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    if not args.reports_only:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"integration: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes in {work}", file=sys.stderr)
    for line in warnings:
        print(f"integration: {line}", file=sys.stderr)

    def cuts(counts):
        return ", ".join(f"{count} {layer}" for layer, count in sorted(counts.items())) or "none"

    print(f"route_violations = {violations}")
    print(f"macro_pins_routed = {len(pins)} of {len(pins)} ({', '.join(pins)})")
    print(f"macro_pins_on_track = {len(pins) - len(off_track)} of {len(pins)}"
          + (f" (off: {', '.join(off_track)})" if off_track else ""))
    print(f"pin_warnings = {len(warnings)} (MPL-0002, DRT-0419)")
    print(f"grid_cuts_on_macro_supply_pins = {sum(on_pins.values())} ({cuts(on_pins)})")
    print(f"grid_cuts_elsewhere_in_macro = {sum(elsewhere.values())} ({cuts(elsewhere)})")
    good = violations == 0 and not off_track and not warnings and not elsewhere
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())

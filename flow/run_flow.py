#!/usr/bin/env python3
"""halec_seq through the stock OpenROAD flow on sky130hd; prints the worst figures over its slow and fast corners."""
import argparse
import collections
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "seq" / "halec_seq.v"
DESIGN = "halec_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
AGREEMENT_NS = 0.01

# cells that the flow adds for the layout alone: no function, no transistor
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd)_\d+$")
# schematic port names of the flow's supply nets
SUPPLY_LABELS = {"VDD": "vdd", "VSS": "vss", "VPWR": "vdd", "VGND": "vss"}
# metal1 to metal5: pin shapes (datatype 16) and the drawn metal (20) that Magic connects
METALS = range(68, 73)
PIN, DRAWN = 16, 20


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# routing violations
def drc_violations(report_text, log_text):
    """Violations in the detailed router's final DRC report, checked against the count in its log."""
    entries = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not re.match(r"\s+(srcs|bbox|congestion information|comment)", line):
            raise FlowError(f"unparsed line in the DRC report: {line.strip()!r}")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    if int(counts[-1]) != entries:
        raise FlowError(f"DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


# slack
def corner_slacks(text):
    """{(corner, check): slack in ns} from the per-corner report; every corner and check must be there."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner report: {line.strip()!r}")
        slacks[(match[1], match[2])] = float(match[3])
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at corner {corner}")
    return slacks


def section(text, title):
    """The body of one section of the flow's metrics report, up to the next banner."""
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=====|\Z)", text, re.M | re.S)
    if not match:
        raise FlowError(f"no section '{title}' in the final report")
    return match[1]


def path_slacks(body):
    slacks = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", body, re.M)]
    if not slacks:
        raise FlowError("no path slack in a section of the final report")
    return slacks


def worst_slacks(corner_text, finish_text):
    """Worst setup and hold slack over the corners, each checked against the flow's own final report."""
    slacks = corner_slacks(corner_text)
    worst = {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}
    flow_worst = {"setup": min(path_slacks(section(finish_text, "report_checks -path_delay max"))),
                  "hold": min(path_slacks(section(finish_text, "report_checks -path_delay min")))}
    for check in CHECKS:
        if abs(worst[check] - flow_worst[check]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst[check]:g} ns over the corners, "
                            f"{flow_worst[check]:g} ns in the final report")
    return worst


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    worst = worst_slacks(read_report(reports / "6_corner_slack.rpt"), read_report(reports / "6_finish.rpt"))
    return {"route_violations": drc_violations(read_report(reports / "5_route_drc.rpt"),
                                               read_report(logs / "5_2_route.log")),
            "setup_slack_ns": worst["setup"],
            "hold_slack_ns": worst["hold"]}


# netlist kept
def read_netlist(text):
    """Ports and {instance: (cell, {pin: net})} of a flat structural Verilog module, nets joined by assigns."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    identifier = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)"
    body = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise FlowError("no module in the netlist")
    ports = {name.strip() for name in body[1].split(",") if name.strip()}
    statements = [statement.strip() for statement in body[2].split(";") if statement.strip()]

    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    def name(net):
        return re.sub(r"\s+", "", net.strip().lstrip("\\"))

    instances = {}
    for statement in statements:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            continue
        if keyword == "assign":
            match = re.fullmatch(rf"assign\s+({identifier})\s*=\s*({identifier})", statement)
            if not match:
                raise FlowError(f"unparsed assign in the netlist: {statement!r}")
            joined[root(name(match[1]))] = root(name(match[2]))
            continue
        match = re.fullmatch(rf"(\w+)\s+({identifier})\s*\((.*)\)", statement, re.S)
        if not match:
            raise FlowError(f"unparsed statement in the netlist: {statement[:60]!r}")
        connection = r"\.(\w+)\s*\(([^()]*)\)"
        if not re.fullmatch(rf"\s*(?:{connection}\s*(?:,\s*{connection}\s*)*)?", match[3]):
            raise FlowError(f"unparsed connections of {name(match[2])} in the netlist")
        pins = {}
        for pin, net in re.findall(connection, match[3]):
            if net.strip():
                pins[pin] = name(net)
        instances[name(match[2])] = (match[1], pins)
    if not instances:
        raise FlowError("no instance in the netlist")
    return ports, {instance: (cell, {pin: root(net) for pin, net in pins.items()})
                   for instance, (cell, pins) in instances.items()}


def connectivity(ports, instances):
    """Each functional instance's pins, each named by the port and pins on its net, so net names do not count."""
    members = collections.defaultdict(set)
    for instance, (cell, pins) in instances.items():
        if PHYSICAL_ONLY.match(cell):
            continue
        for pin, net in pins.items():
            members[net].add(f"{instance}.{pin}")
    for port in ports:
        members[port].add(f"port {port}")
    return {instance: (cell, {pin: frozenset(members[net]) for pin, net in pins.items()})
            for instance, (cell, pins) in instances.items() if not PHYSICAL_ONLY.match(cell)}


def netlist_changes(reference_text, final_text):
    """What the flow changed in the netlist: added, removed or resized instances and moved pins."""
    reference = connectivity(*read_netlist(reference_text))
    final = connectivity(*read_netlist(final_text))
    changes = [f"added {name} ({final[name][0]})" for name in sorted(set(final) - set(reference))]
    changes += [f"removed {name} ({reference[name][0]})" for name in sorted(set(reference) - set(final))]
    for name in sorted(set(reference) & set(final)):
        (cell, pins), (final_cell, final_pins) = reference[name], final[name]
        if cell != final_cell:
            changes.append(f"{name} changed from {cell} to {final_cell}")
        elif pins != final_pins:
            changes.append(f"{name} ({cell}) has other connections")
    return changes


# routed layout
def write_gds(source, target):
    """The routed GDS with its supply labels renamed to the schematic's ports, and metal drawn under every pin."""
    import gdstk

    library = gdstk.read_gds(str(source))
    tops = [cell for cell in library.top_level() if cell.name == DESIGN]
    if not tops:
        raise FlowError(f"no top cell {DESIGN} in {source}")
    renamed = 0
    for text in tops[0].labels:
        if text.text in SUPPLY_LABELS:
            text.text = SUPPLY_LABELS[text.text]
            renamed += 1
    if not renamed:
        raise FlowError(f"no supply label in {source}")

    # The flow's pin shapes reach past the ends of the routed wires (a port of the left edge starts at x = 0,
    # its wire at 0.46 um), and Magic reads a label there as a net of its own.
    for polygon in list(tops[0].polygons):
        if polygon.layer in METALS and polygon.datatype == PIN:
            tops[0].add(gdstk.Polygon(polygon.points, layer=polygon.layer, datatype=DRAWN))
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not NETLIST.is_file():
        raise FlowError(f"no netlist {NETLIST}: make seq writes it")

    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"HALEC_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow failed with status {status}, see {work / 'flow.log'}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or Path(os.environ.get("TMPDIR", "/tmp")) / "halec_flow"),
                        help="run folder, outside the repository")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    parser.add_argument("--gds", type=Path, help="where to write the routed GDS")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"

    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        found = figures(work / "reports" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base")
        changes = netlist_changes(read_report(NETLIST), read_report(results / "6_final.v"))
        if changes:
            raise FlowError(f"the flow changed the netlist of make seq: {'; '.join(changes[:5])}")
        if args.gds:
            write_gds(results / "6_final.gds", args.gds)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if not args.reports_only:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes in {work}", file=sys.stderr)
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

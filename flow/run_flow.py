#!/usr/bin/env python3
"""halec_seq through the stock OpenROAD flow on sky130hd; prints the worst figures over its slow and fast corners."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "halec_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
AGREEMENT_NS = 0.01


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


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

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
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        found = figures(work / "reports" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base")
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

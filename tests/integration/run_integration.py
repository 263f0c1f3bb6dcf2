#!/usr/bin/env python3
"""halec_top through the stock OpenROAD flow with halec as a hard macro; reports the route and the macro's pins."""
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
SUPPLIES = {"vdd", "vss"}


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
        pins = check_pins(read_report(VIEWS[0]), read_report(work / "results" / base / "6_final.def"))
        if not (work / "results" / base / "6_final.gds").is_file():
            raise FlowError(f"missing {work / 'results' / base / '6_final.gds'}")
    except FlowError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    if not args.reports_only:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"integration: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes in {work}", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"macro_pins_routed = {len(pins)} of {len(pins)} ({', '.join(pins)})")
    return 0 if violations == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

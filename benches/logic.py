#!/usr/bin/env python3
"""Logic in Icarus: the sequencer's reset test and bench around the real-number model, and the DC servo's bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "halec_seq.sv"
MODEL = ROOT / "model" / "halec_model.sv"
PARAMS = ROOT / "model" / "params_tt.txt"
RESET_BENCH = ROOT / "benches" / "logic" / "halec_seq_reset_tb.sv"
MODEL_BENCH = ROOT / "benches" / "logic" / "halec_tb.sv"
SERVO_RTL = ROOT / "rtl" / "halec_servo_ctl.sv"
SERVO_BENCH = ROOT / "benches" / "logic" / "halec_servo_ctl_tb.sv"
SERVO_MODEL = ROOT / "model" / "halec_servo_model.sv"
SERVO_PARAMS = ROOT / "model" / "servo_params_tt.txt"

# the servo bench's figures besides its counts
SERVO_FIGURES = [
    *(f"servo_{kind}_{case}" for case in ("p300", "n300", "0", "p137", "ramp")
      for kind in ("code", "acquire_ticks", "search_end_tick")),
    "servo_step_ticks", "servo_wake_settle_ticks_short", "servo_wake_settle_ticks_long", "servo_en_pulses",
    *(f"servo_drift_{kind}_{direction}" for direction in ("up", "down") for kind in ("jump_uv", "steps", "step_ms")),
    "servo_false_pass_steps", "servo_false_pass_ms", "servo_ramp_states_passing",
]

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
FAILURE = re.compile(r"^FAIL at (\d+\.\d+) us: (\w+): ")
SIMULATOR_ERROR = re.compile(r"\b(ERROR|FATAL|Error|error)\b")


class LogicError(Exception):
    pass


def simulate(sources, work, name, plusargs=()):
    """Compiles and runs one bench in Icarus; returns its output, failing on any compile or run error."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work)
    output = ran.stdout + ran.stderr
    (work / f"{name}.log").write_text(output)
    if ran.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {ran.returncode}:\n{output.strip()[-2000:]}")
    for line in output.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise LogicError(f"{name}: {line.strip()}")
    if "$finish called" not in output:
        raise LogicError(f"{name}: the simulation did not reach its end")
    return output


def read_figures(output, names):
    """Each named figure exactly once, as an integer."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise LogicError(f"{match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the output")
    return found


def reset_unknowns(output):
    return read_figures(output, ["reset_unknowns"])["reset_unknowns"]


def bench_result(output):
    """Failed checks of the model bench and their kinds; the printed count must match the FAIL lines."""
    found = read_figures(output, ["bench_checks", "bench_wakes", "bench_failures"])
    kinds = Counter(match[2] for match in map(FAILURE.match, output.splitlines()) if match)
    if sum(kinds.values()) != found["bench_failures"]:
        raise LogicError(f"bench_failures = {found['bench_failures']} but {sum(kinds.values())} FAIL lines")
    if found["bench_checks"] <= 0:
        raise LogicError("the bench ran no check")
    if found["bench_wakes"] <= 0:
        raise LogicError("no wake-up long enough to judge the output")
    return found["bench_failures"], kinds


def servo_result(output):
    """Failed checks of the servo bench, their kinds and its figures; the count must match the FAIL lines."""
    found = read_figures(output, ["servo_checks", "servo_failures", *SERVO_FIGURES])
    kinds = Counter(match[2] for match in map(FAILURE.match, output.splitlines()) if match)
    if sum(kinds.values()) != found["servo_failures"]:
        raise LogicError(f"servo_failures = {found['servo_failures']} but {sum(kinds.values())} FAIL lines")
    if found["servo_checks"] <= 0:
        raise LogicError("the servo bench ran no check")
    if found["servo_en_pulses"] <= 0:
        raise LogicError("the servo bench applied no en pulse")
    return found, kinds


def run(work, rtl=RTL, model=MODEL, params=PARAMS, servo_rtl=SERVO_RTL):
    """Every bench on the given sources; returns the figures, the failures' kinds of the sequencer's bench and of
    the servo's bench, and the outputs of both."""
    reset_output = simulate([rtl, RESET_BENCH], work, "reset")
    if not Path(params).is_file():
        raise LogicError(f"missing parameter file {params}")
    if not SERVO_PARAMS.is_file():
        raise LogicError(f"missing parameter file {SERVO_PARAMS}")
    # The sequencer's bench starts from a valid held servo code of 0, so that the servo's first acquisition,
    # which its own bench covers, does not move the wake-up that this bench checks.
    bench_output = simulate([rtl, servo_rtl, model, SERVO_MODEL, MODEL_BENCH], work, "bench",
                            [f"+params={Path(params).resolve()}", f"+servo={SERVO_PARAMS}", "+servo_held=0"])
    failures, kinds = bench_result(bench_output)
    servo_figures, servo_kinds, servo_output = run_servo(work, rtl, servo_rtl)
    figures = {"bench_failures": failures, "reset_unknowns": reset_unknowns(reset_output), **servo_figures}
    return figures, kinds, servo_kinds, bench_output + servo_output


def run_servo(work, rtl=RTL, servo_rtl=SERVO_RTL):
    """The servo bench alone, around the sequencer; returns its figures, its failures' kinds and its output."""
    output = simulate([rtl, servo_rtl, SERVO_BENCH], work, "servo")
    figures, kinds = servo_result(output)
    return figures, kinds, output


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--servo-rtl", type=Path, default=SERVO_RTL)
    args = parser.parse_args(argv)

    try:
        figures, _, _, output = run(args.work.resolve(), args.rtl, args.model, args.params, args.servo_rtl)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if FAILURE.match(line):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

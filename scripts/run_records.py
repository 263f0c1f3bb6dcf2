#!/usr/bin/env python3
"""Plays ECG-like records through the real-number model in Icarus and checks each one."""
import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_records import (ACQUISITION_TICK, JUDGED_MIN_S, NOMINAL_GAIN, READY_TICK, USE_DELAY_S,  # noqa: E402
                           USE_TICK, CheckError, ModelFigures, check, read_output)
from ecg_records import RecordError, read_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/records_tb.sv", "model/halec_model.sv", "model/halec_servo_model.sv", "rtl/halec_seq.sv",
           "rtl/halec_servo_ctl.sv"]
STATED = re.compile(r"halec_model: gain (\S+) V/V, bandwidth (\S+) Hz")
SERVO_STATED = re.compile(r"halec_servo_model: coarse step (\S+) mV, fine reach \S+ mV, window (\S+) to (\S+) mV")
SERVO_PARAMETERS = ROOT / "model" / "servo_params_tt.txt"
WAKE_ERROR = 0.01


def read_parameters(path):
    """name value lines of the model's parameter file, # comments allowed."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot read {line!r}") from None
    for name in ("vdd", "offset", "vn_density"):
        if name not in values:
            raise CheckError(f"{path}: no {name}")
    return values


def model_figures(parameters, log):
    """Gain and bandwidth as the model states them at time 0, the rest from its parameter file.

    The model clips vout_diff at +/-vdd, which is the swing it states. The wake-up term allows the 1 % of
    the final output that the wake-up row accepts.
    """
    match, servo = STATED.search(log), SERVO_STATED.search(log)
    if not match or not servo:
        raise CheckError("the model did not state its gain and bandwidth, or the servo its step and window")
    try:
        gain, bandwidth = float(match.group(1)), float(match.group(2))
        step, low, high = (float(servo.group(k)) * 1e-3 for k in (1, 2, 3))
    except ValueError:
        raise CheckError(f"cannot read {match.group(0)!r} or {servo.group(0)!r}") from None
    return ModelFigures(gain=gain, bandwidth_hz=bandwidth, swing_v=parameters["vdd"], offset_v=parameters["offset"],
                        noise_v_rthz=parameters["vn_density"], ripple_v=0.0, wake_error=WAKE_ERROR,
                        coarse_step_v=step, window_v=min(-low, high))


def compile_bench(build):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CheckError("iverilog or vvp not found")
    build.mkdir(parents=True, exist_ok=True)
    binary = build / "records_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def play(binary, record_path, parameters_path, prefix, servo_path=SERVO_PARAMETERS):
    """One record through the model; the testbench's log is returned and kept beside its output."""
    for suffix in (".samples.csv", ".events.csv"):
        Path(f"{prefix}{suffix}").unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record_path}", f"+out={prefix}",
                             f"+params={parameters_path}", f"+servo={servo_path}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(f"{prefix}.log").write_text(log)
    if result.returncode != 0 or "$finish called" not in log or re.search(r"FATAL|ERROR|error", log):
        raise CheckError(f"vvp failed on {record_path} (exit {result.returncode}): {log.strip()[-400:]}")
    return log


def run_record(binary, record_path, parameters_path, build, servo_path=SERVO_PARAMETERS):
    try:
        record = read_record(record_path)
    except RecordError as error:
        raise CheckError(str(error)) from None
    prefix = build / Path(record_path).stem
    before = cpu_seconds()
    log = play(binary, record_path, parameters_path, prefix, servo_path)
    seconds = cpu_seconds() - before
    model = model_figures(read_parameters(parameters_path), log)
    samples, events = read_output(prefix)
    results, problems = check(record, samples, events, model)
    return {"name": Path(record_path).stem, "record": record, "samples": samples, "model": model,
            "bursts": results, "problems": problems, "cpu_s": seconds,
            "seconds": (len(record["vin_v"]) - 1) / record["rate_hz"]}


def report(runs, command, parameters_path, plot_name):
    model = runs[0]["model"]
    lines = [
        "# ECG-like records through the real-number model (generated by scripts/run_records.py)",
        "",
        f"This file is generated by `{command}` with the model's parameter file {parameters_path}. "
        "Do not edit it by hand. Every figure here comes from the model (model/halec_model.sv in Icarus, "
        "played by model/records_tb.sv), not from a transistor simulation.",
        "",
        "Each record (tests/cases/, made by scripts/ecg_records.py) holds P, QRS and T waves of about 1 mV, "
        "baseline wander, a 50 Hz common-mode interferer and an electrode offset that steps while the macro is "
        "powered down, up to 15 mV in most records and between 0 and +/-300 mV in ecg_servo, which the DC servo "
        "must remove. en is high only in bursts, so every burst starts with a wake-up, and the first burst is the "
        "first wake-up after the supply ramp, whose held servo code is not yet valid. The testbench runs clk_chop "
        "at 50 kHz and clk_ref at 32.768 kHz and writes one output row a millisecond, 15 us after a rising clk_chop "
        "edge, with the servo's correction (referred to the input) and its coarse code.",
        "",
        "## Checks",
        "",
        f"The model states a gain of {model.gain:.4f} V/V and a bandwidth of {model.bandwidth_hz:.1f} Hz "
        f"(time constant {model.tau_s * 1e6:.1f} us), and it clips vout_diff at +/-{model.swing_v:.2f} V. The servo "
        f"states a coarse step of {model.coarse_step_v * 1e3:.2f} mV and a fine window whose narrower side lies "
        f"{model.window_v * 1e3:.2f} mV from the middle, both referred to the input. Each burst is judged from its "
        "use time until en falls, where the use time is:",
        "",
        f"- at the first wake-up, clk_ref tick {USE_TICK} after en rises, four ticks after the acquisition, which "
        f"must end on tick {ACQUISITION_TICK} exactly;",
        f"- at a later wake-up, {USE_DELAY_S * 1e6:.0f} us after en rises, or {USE_DELAY_S * 1e6:.0f} us after the "
        "last coarse step if the held code no longer fits and the servo walks it. Such a walk must move one unit "
        f"at a time toward the burst's offset, and must leave at least {JUDGED_MIN_S} s of the burst to judge.",
        "",
        f"From the use time on, every row must meet |vout_diff - {NOMINAL_GAIN:.0f} (vin_diff - servo)| <= bound, "
        "where servo is the correction and the bound adds these terms on the amplified input vin_diff - servo:",
        "",
        f"- the gain's distance from 40 times its magnitude ({abs(model.gain - NOMINAL_GAIN):.4f} times);",
        f"- 40 times the record's largest slope next to the row, times the time constant plus the testbench's "
        f"10 us input step (the lag of a one-pole loop behind a ramp);",
        f"- 40 times the model's offset ({model.offset_v * 1e6:.2f} uV) and six sigma of its noise "
        f"({model.noise_v_rthz * 1e9:.1f} nV/rtHz over pi/2 times the bandwidth);",
        "- 1 % of 40 times its magnitude, the wake-up row's settling, decaying with the time constant from the use "
        "time on.",
        "",
        "The mean of vin_diff - servo over the judged rows must lie inside the fine window, which shows that the "
        f"servo has taken the offset. A record also fails when ready is not high by {USE_DELAY_S * 1e6:.0f} us "
        f"after en rises, when ready rises on any clk_ref tick but {READY_TICK}, when a later wake-up runs an "
        "acquisition (the held code was lost), when a used row reaches the output swing, or when vout_diff or "
        "ready is not zero while en is low. A factor of 2 in gain or a reversed sign exceeds the bound by about "
        "40 times.",
        "",
        "## Results",
        "",
        "| Record | Length | Bursts | Electrode offsets | ready tick | Wake-up | Acquisition ends | "
        "Coarse steps at later wake-ups | Last step after en | Judged | Worst residue | Gain (fit) | Worst error | "
        "Its bound | Error over bound | Peak output | Clipped rows | CPU | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        bursts = run["bursts"]
        ticks = sorted({burst["tick"] for burst in bursts if burst["tick"] is not None})
        worst = max(bursts, key=lambda burst: burst["ratio"] if not math.isnan(burst["ratio"]) else math.inf)
        wake = max(burst["wake_us"] for burst in bursts)
        gains = [burst["gain"] for burst in bursts]
        offsets = ", ".join(f"{burst['offset_mv']:+.1f}" for burst in bursts)
        acquisition = bursts[0]["acquisition_tick"]
        steps = ", ".join(str(burst["steps"]) for burst in bursts[1:]) or "-"
        walks = ", ".join("-" if math.isnan(burst["walk_s"]) else f"{burst['walk_s']:.3f} s" for burst in bursts[1:])
        judged = ", ".join(f"{burst['judged_s']:.2f}" for burst in bursts)
        residue = max((burst["residue_mv"] for burst in bursts if not math.isnan(burst["residue_mv"])), key=abs,
                      default=math.nan)
        lines.append(
            f"| {run['name']} | {run['seconds']:.1f} s | {len(bursts)} | "
            f"{offsets} mV | "
            f"{', '.join(map(str, ticks))} | {wake:.1f} us | "
            f"{'none' if acquisition is None else f'tick {acquisition}'} | {steps} | {walks or '-'} | {judged} s | "
            f"{residue:+.3f} mV | {min(gains):.3f} to {max(gains):.3f} V/V | "
            f"{worst['worst_error_mv']:+.3f} mV | {worst['bound_mv']:.3f} mV | {worst['ratio']:.2f} | "
            f"{max(burst['peak_mv'] for burst in bursts):.0f} mV | "
            f"{sum(burst['clipped'] for burst in bursts)} | {run['cpu_s'] / 60:.1f} min | "
            f"{'pass' if not run['problems'] else 'FAIL'} |")
    problems = [f"- {run['name']}: {problem}" for run in runs for problem in run["problems"]]
    lines += ["", "## Failures", ""] + (problems if problems else ["None."])
    lines += ["", f"{plot_name} shows the first record, its output against 40 times its input.", ""]
    return "\n".join(lines)


def plot(run, png, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = run["samples"]
    time, en = samples["time_s"], samples["en"] == 1.0
    vout = numpy.where(en, samples["vout_diff_v"], numpy.nan) * 1e3
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7, 4.6))
    whole.plot(time, NOMINAL_GAIN * samples["vin_diff_v"] * 1e3, color="C3", linewidth=0.6, label="40 x vin_diff")
    whole.plot(time, vout, color="C0", linewidth=0.6, label="vout_diff")
    whole.fill_between(time, 0, 1, where=en, color="C2", alpha=0.1, transform=whole.get_xaxis_transform(),
                       label="en high")
    whole.set_xlabel("time (s)")
    whole.set_ylabel("mV")
    whole.legend(loc="lower left", fontsize=7, ncol=3)
    whole.grid(alpha=0.3)

    second = run["record"]["bursts"][min(1, len(run["record"]["bursts"]) - 1)]
    window = (time >= second[0] - 0.02) & (time <= second[0] + 1.5)
    offset = NOMINAL_GAIN * second[2]
    zoom.plot(time[window], NOMINAL_GAIN * samples["vin_diff_v"][window] * 1e3 - offset, color="C3",
              linewidth=0.8)
    zoom.plot(time[window], vout[window] - offset, color="C0", linewidth=0.8)
    zoom.set_xlabel("time (s)")
    zoom.set_ylabel(f"mV, less {offset:.0f} mV")
    zoom.set_title(f"wake-up into burst 2, electrode offset {second[2]:+.1f} mV", fontsize=8)
    zoom.grid(alpha=0.3)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", type=Path)
    parser.add_argument("--params", required=True, type=Path, help="the model's parameter file")
    parser.add_argument("--servo", type=Path, default=SERVO_PARAMETERS, help="the servo's parameter file")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--command", default="make records")
    args = parser.parse_args(argv)

    runs = []
    try:
        binary = compile_bench(args.build)
        for record_path in args.records:
            run = run_record(binary, record_path, args.params, args.build, args.servo)
            print(f"{run['name']}: {'pass' if not run['problems'] else 'FAIL'}, {run['cpu_s']:.0f} CPU-s")
            for problem in run["problems"]:
                print(f"  {problem}")
            runs.append(run)
    except CheckError as error:
        print(f"run_records: {error}", file=sys.stderr)
        return 1
    if args.report:
        args.report.write_text(report(runs, args.command, args.params, args.plot or "no plot"))
    if args.plot:
        plot(runs[0], args.plot, f"{runs[0]['name']} through the real-number model at {args.params.name} "
                                  f"({args.command})")
    return 0 if all(not run["problems"] for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

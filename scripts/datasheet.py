#!/usr/bin/env python3
"""HALEC datasheet in Markdown from a CI run's signoff figures, the model's rows and the ECG-like records."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CIN_F = 8e-12
CFB_F = 200e-15
F_CHOP_HZ = 50e3
F_REF_HZ = 32768.0
TICK_US = 1e6 / F_REF_HZ
# the simulator options of every bench ([spice] options in signoff/halec.toml), named in the application notes
SIM_OPTIONS = "reltol=1e-4 method=gear"
SIM_OPTIONS_TEXT = f"reltol = 1e-4 with gear integration (`.options {SIM_OPTIONS}`)"

# Which netlist each bench of signoff/halec.toml simulates. Every block is drawn and each bench simulates the
# extraction of every block that it uses, the blocks joined by the schematic of the levels above them.
EXTRACTED = "extracted blocks"
BENCH_NETLIST = {
    "closed_loop": EXTRACTED, "mismatch": EXTRACTED, "function": EXTRACTED, "wakeup": EXTRACTED,
    "power": EXTRACTED, "powerdown": EXTRACTED, "noise": EXTRACTED, "stability": EXTRACTED,
    "sumbal": "extracted pseudo-resistors", "switches": "extracted switches", "startup": "extracted bias",
    "clkgen": "extracted clock generator", "seq_cells": "extracted sequencer", "en_pulse": EXTRACTED,
    "en_filter": "extracted en filter", "model": "model", "logic": "sequencer RTL in Icarus",
    "flow": "sequencer layout from the OpenROAD flow", "wake_cm": EXTRACTED,
}
ROW_BENCH = {
    "gain_100hz": "closed_loop", "bandwidth": "closed_loop", "noise_50khz": "noise", "noise_1hz": "noise",
    "offset": "mismatch", "cmrr_50hz": "mismatch", "wakeup": "wakeup", "wake_output": "wakeup",
    "wakeup_fast_cold": "wakeup", "ready_tick_wakeup": "wakeup", "ready_tick_function": "function",
    "ready_tick_power": "power", "power_active": "power", "powerdown_current": "powerdown",
    "function_typical": "function", "pm_differential": "stability", "pm_common_mode": "stability",
    "bias_startup": "startup", "summing_node_balance": "sumbal", "input_switch_ron": "switches",
    "feedback_switch_ron": "switches", "clock_nonoverlap": "clkgen", "clock_modes": "clkgen",
    "sequence_order": "seq_cells", "en_partial_clears": "en_pulse", "en_filter_runts": "en_filter",
    "logic_bench": "logic", "logic_reset": "logic", "flow_violations": "flow", "flow_setup_slack": "flow",
    "flow_hold_slack": "flow", "wake_summing_nodes": "wake_cm",
}

# electrical characteristics: row, parameter, conditions, decimals
CHARACTERISTICS = [
    ("gain_100hz", "Closed-loop gain", "100 Hz, 2 kOhm electrodes", 2),
    ("bandwidth", "-3 dB bandwidth", "", 0),
    ("noise_50khz", "Input noise density", "chopped floor, .noise estimate with the switches static", 1),
    ("noise_1hz", "Input noise density at 1 Hz", ".noise estimate, devices after the demodulator at 1 Hz", 1),
    ("offset", "Input offset, magnitude", "no trim, mismatch seeds at tt", 2),
    ("cmrr_50hz", "CMRR at 50 Hz", "mismatch seeds at tt, 0.2 V common-mode step", 1),
    ("wakeup", "Wake-up time", "en rising to output within 1 % (4 mV of 400 mV)", 1),
    ("wake_output", "Output for 10 mV at the electrodes", "settled", 1),
    ("power_active", "Active power", "1.8 V, 27 C", 1),
    ("powerdown_current", "Power-down supply current", "85 C, clocks running", 1),
    ("pm_differential", "Phase margin, differential loop", "switches static", 1),
    ("pm_common_mode", "Phase margin, common-mode loop", "switches static", 1),
    ("bias_startup", "Bias start-up", "after en rises or vdd ramps", 1),
    ("wake_summing_nodes", "Summing nodes against vcm_in at ready", "worse of the electrodes at 0.5 V and vdd - 0.5 V, magnitude", 2),
]
MODEL_CHARACTERISTICS = [
    ("model_own_gain", "Closed-loop gain", "model, 10 mV reversed", 3),
    ("model_bandwidth", "-3 dB bandwidth", "model, 100 Hz and 2 kHz tones", 0),
    ("model_wakeup", "Wake-up time", "model, en rising to output within 4 mV of 400 mV", 1),
    ("model_gain", "Gain error against the transistors", "magnitude, chopped transient at the same corner", 2),
]
SEQUENCER_CHARACTERISTICS = [
    ("logic_bench", "Failed checks of the sequencer bench around the model", 0),
    ("logic_reset", "Unknown sequencer outputs after reset", 0),
    ("flow_violations", "Routing violations of the sequencer layout", 0),
    ("flow_setup_slack", "Worst setup slack, slow and fast Liberty, 5 % derate", 1),
    ("flow_hold_slack", "Worst hold slack, slow and fast Liberty, 5 % derate", 3),
]
REQUIRED = [row for row, *_ in CHARACTERISTICS] + ["ready_tick_wakeup", "input_switch_ron"]
MODEL_REQUIRED = [row for row, *_ in MODEL_CHARACTERISTICS]
SEQUENCER_REQUIRED = [row for row, *_ in SEQUENCER_CHARACTERISTICS]
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit)]}; a missing file, column or number fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        rows = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
                raise DatasheetError(f"{path}:{number}: garbled line {fields}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not finite")
            rows.setdefault(fields[0], []).append((fields[1], value, fields[3]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def source_of(row):
    if row.startswith("model_"):
        return "model"
    if row not in ROW_BENCH:
        raise DatasheetError(f"row {row} has no bench in the datasheet's netlist table")
    return BENCH_NETLIST[ROW_BENCH[row]]


def spread(entries):
    """Least, typical (tt) and greatest value over the corners or samples, with the unit."""
    values = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
    if len({unit for _, _, unit in entries}) != 1:
        raise DatasheetError(f"mixed units in {entries}")
    typical_value = typical[0] if len(typical) == 1 else None
    return min(values), typical_value, max(values), entries[0][2]


def number(value, decimals):
    return "-" if value is None else f"{value:.{decimals}f}"


def characteristics_table(rows, run, characteristics=CHARACTERISTICS):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, decimals in characteristics:
        entries = rows[row]
        least, typical, greatest, unit = spread(entries)
        wheres = {where.split()[0] for where, _, _ in entries}
        samples = sum("sample" in where for where, _, _ in entries)
        if samples:
            conditions = f"{conditions}, {samples} seeds"
            typical = sum(value for _, value, _ in entries) / len(entries)
        elif wheres == {"tt"}:
            least = greatest = None
        lines.append(f"| {parameter} | {conditions} | {number(least, decimals)} | {number(typical, decimals)} | "
                     f"{number(greatest, decimals)} | {unit} | {source_of(row)}, {run} |")
    return lines


def sequencer_table(rows, run):
    lines = ["| Check | Value | Unit | Source |", "|---|---|---|---|"]
    for row, check, decimals in SEQUENCER_CHARACTERISTICS:
        entries = rows[row]
        if len(entries) != 1:
            raise DatasheetError(f"row {row} has {len(entries)} values, not one")
        _, value, unit = entries[0]
        lines.append(f"| {check} | {value:.{decimals}f} | {unit} | {source_of(row)}, {run} |")
    return lines


def read_document(path):
    """Text of a generated document that the datasheet quotes; a missing one fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


def summary_row(text, figure):
    """Mean, sigma and worst of one figure's row in doc/offset_100seeds.md, or None."""
    return re.search(rf"^\| {re.escape(figure)} \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", text, re.M)


def offset_summary(path):
    """Seeds, mean and worst offset, 4 sigma, and the worst CMRR of doc/offset_100seeds.md."""
    text = read_document(path)
    command = re.search(r"from `([^`]+)` \((\d+) seeds", text)
    offset = summary_row(text, "offset, magnitude (mismatch.vos_uv)")
    cmrr = summary_row(text, "CMRR at 50 Hz (mismatch.cmrr_50hz_db)")
    four_sigma = re.search(r"4 sigma is ([\d.]+) uV", text)
    if not (command and offset and cmrr and four_sigma):
        raise DatasheetError(f"{path}: no command, seed count, offset, CMRR or 4 sigma")
    return {"command": command.group(1), "seeds": int(command.group(2)),
            "mean": float(offset.group(1)), "worst": float(offset.group(3)),
            "four_sigma": float(four_sigma.group(1)), "cmrr_worst": float(cmrr.group(3))}


def sequencer_ticks(path=ROOT / "rtl" / "halec_seq.sv"):
    text = Path(path).read_text()
    ticks = {}
    for name in ("CHOP_TICK", "RELEASE_TICK", "READY_TICK"):
        match = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
        if not match:
            raise DatasheetError(f"{path}: no {name}")
        ticks[name] = int(match.group(1))
    return ticks


def chopper_spikes(function_run):
    """Spike at the clk_chop edges and the ripple between them, from the function bench's waveform at tt.

    The five chopper periods before the bench reverses the electrode voltage at 580 us are folded on the
    clk_chop period (rising edges at 5 us + k 20 us in benches/clocks.inc), and each point is taken against
    its period's mean.
    """
    wave = measure.read_wrdata(Path(function_run) / "function.txt", measure.MACRO_LOGIC + ["vid", "vod"])
    if wave["time"][-1] < 580e-6:
        raise DatasheetError(f"{function_run}: the function waveform ends before 580 us")
    step = 0.02e-6
    phase = numpy.arange(0, 20e-6, step)
    starts = 465e-6 + 20e-6 * numpy.arange(5)
    folded = numpy.array([numpy.interp(start + phase, wave["time"], wave["vod"]) for start in starts])
    deviation = (folded - folded.mean(axis=1, keepdims=True)).mean(axis=0) * 1e3
    since_edge = phase % 10e-6
    near = since_edge < 3e-6
    ripple = numpy.max(numpy.abs(deviation[~near]))
    outside = numpy.abs(deviation) > 1.5 * ripple
    recovery = since_edge[outside].max() if numpy.any(outside) else 0.0
    return {"spike_mv": float(numpy.max(numpy.abs(deviation[near]))), "ripple_mv": float(ripple),
            "recovery_us": float(recovery * 1e6), "mean_mv": float(folded.mean() * 1e3)}


def records_summary(path):
    """Verdicts of doc/ecg_records.md's results table."""
    text = read_document(path)
    command = re.search(r"generated by `([^`]+)` with the model's parameter file (\S+)\.", text)
    results = [line.split("|") for line in text.splitlines() if re.match(r"\| ecg_\w+ \|", line)]
    if not command or not results:
        raise DatasheetError(f"{path}: no command or no results table")
    verdicts = [fields[-2].strip() for fields in results]
    if any(verdict not in ("pass", "FAIL") for verdict in verdicts):
        raise DatasheetError(f"{path}: garbled verdicts {verdicts}")
    return {"command": command.group(1), "params": command.group(2).rstrip("."), "records": len(results),
            "passed": verdicts.count("pass"), "names": [fields[1].strip() for fields in results]}


def datasheet(rows, run, csv_path, spikes, records, with_model, offsets=None):
    missing = [row for row in REQUIRED if row not in rows]
    if with_model:
        missing += [row for row in MODEL_REQUIRED + SEQUENCER_REQUIRED if row not in rows]
    if missing:
        raise DatasheetError(f"{csv_path}: no row {', '.join(missing)}")
    for row in rows:
        source_of(row)

    ticks = sequencer_ticks()
    least, typical, greatest, _ = spread(rows["wakeup"])
    gain_least, _, gain_greatest, _ = spread(rows["gain_100hz"])
    ron_least, _, ron_greatest, _ = spread(rows["input_switch_ron"])
    pd_least, pd_typical, pd_greatest, _ = spread(rows["powerdown_current"])
    rin = 1.0 / (2 * F_CHOP_HZ * CIN_F)
    shown = str(csv_path)
    if "build/signoff/" in shown:
        shown = "build/signoff/" + shown.split("build/signoff/", 1)[1]
    _, noise_typical, _, _ = spread(rows["noise_1hz"])

    text = [
        "# HALEC datasheet (generated by scripts/datasheet.py)",
        "",
        f"This datasheet is generated by `scripts/datasheet.py` from the signoff figures of {run} ({shown})"
        + (f", the real-number model's rows of that run and the ECG-like records of {records['command']}."
           if records else ".") + " Do not edit it by hand. Every figure names its source: the model, the "
        "schematic, or the extracted layout of the blocks (every block's own extraction, Magic, capacitance only, "
        "the clock generator and the sequencer with their kit cells inside). The wiring between the blocks is "
        "simulated only once, by `make wiring` at tt (doc/wiring.md).",
        "",
        "## Description",
        "",
        "HALEC is a chopper-stabilized, capacitively coupled instrumentation amplifier for ECG and EMG electrodes, "
        "a hard macro for SKY130. It amplifies the differential electrode voltage by 40, set by 8 pF input "
        "capacitors over 200 fF feedback capacitors. The input is chopped at 50 kHz ahead of the input "
        "capacitors, demodulated at the folding nodes of a PMOS-input folded cascode and chopped again ahead of "
        "the feedback capacitors, so the amplifier's offset and flicker noise stay out of the signal band. The "
        "electrode's half-cell offset is amplified like the signal. en powers the macro down, and a sequencer "
        "clocked by clk_ref brings it up in a fixed number of ticks and raises ready.",
        "",
        "## Ports",
        "",
        "| Port | Direction | Function |",
        "|---|---|---|",
        "| vdd, vss | supply | 1.62 to 1.98 V |",
        "| inp, inn | analog in | electrodes |",
        "| outp, outn | analog out | differential output around vdd/2, held at vss in power-down |",
        "| en | digital in | power-down when low, asynchronous, weak pull-down inside |",
        "| clk_chop | digital in | chopper clock |",
        "| clk_ref | digital in | reference clock of the sequencer |",
        "| ready | digital out | output valid |",
        "",
        "## Operating conditions",
        "",
        "| Parameter | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        "| Supply vdd | 1.62 | 1.8 | 1.98 | V |",
        "| Temperature | -40 | 27 | 85 | C |",
        "| Input common mode | 0.5 | vdd/2 | vdd - 0.5 | V |",
        "| Common-mode change after ready | -0.2 | | 0.2 | V |",
        "| Differential electrode offset | -15 | | 15 | mV |",
        "| Electrode source resistance, each | | 2 | | kOhm |",
        "| Load on each output, to vss | | 5 | | pF |",
        "| clk_chop frequency, 50 % duty | | 50 | | kHz |",
        "| clk_ref frequency | | 32.768 | | kHz |",
        "",
        "The corners behind every Min and Max below are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high "
        "resistance and capacitance) and fast (ff, 1.98 V, 85 C, low resistance and capacitance). The "
        "power-down current is taken at 85 C at every corner. Typ is the tt figure, or the mean of the "
        "mismatch seeds.",
        "",
        "## Electrical characteristics",
        "",
    ]
    text += characteristics_table(rows, run)
    text += [
        "",
        "ngspice has no periodic noise analysis, so both noise figures are estimates from .noise with the "
        "switches held static in phase 1. The 50 kHz figure stands for the chopped floor, because the "
        "demodulator brings the amplifier's noise at the chopper frequency down to baseband. "
        f"The 1 Hz estimate is {noise_typical:.1f} nV/rtHz at tt"
        + (", above the specification's 60 nV/rtHz, and stands on the open list. " if noise_typical > 60 else ". ") +
        "doc/input_noise.png shows the static circuit's density against frequency, and doc/static_gain.png its "
        "closed-loop gain, from `make static_plots` on the extracted blocks. "
        "doc/offset_histogram.png shows the offset over the seeds of a mismatch run (the run is named in its "
        "title).",
        "",
    ]
    if offsets:
        text += [
            f"Outside CI, `{offsets['command']}` ran {offsets['seeds']} mismatch seeds at tt "
            f"({EXTRACTED}, doc/offset_100seeds.md): the offset's magnitude has a mean of "
            f"{offsets['mean']:.2f} uV and a worst seed of {offsets['worst']:.2f} uV, 4 sigma is "
            f"{offsets['four_sigma']:.1f} uV, and the worst CMRR is {offsets['cmrr_worst']:.1f} dB.",
            "",
        ]
    if with_model:
        text += ["### Real-number model", "",
                 "The model (model/halec_model.sv, driven by the sequencer's RTL) takes its parameters from block "
                 f"runs of the transistors at each corner of {run} (benches/model.py): the capacitor array's Cin and "
                 "Cfb, the OTA's DC gain and unity-gain frequency, the summing node's capacitance from the loop "
                 "gain, the noise density at 50 kHz and the bias start-up. Its figures at each corner are these, "
                 "and the last row compares its gain with a chopped transient of the transistors at the same "
                 "corner.", ""] + characteristics_table(rows, run, MODEL_CHARACTERISTICS) + [""]
    else:
        text += ["### Real-number model", "", f"{run} has no model rows, so no figure here comes from the model.",
                 ""]

    text += [
        "## Input impedance",
        "",
        f"The input chopper swaps the electrode sides of the two input capacitors at every clk_chop edge, while "
        f"the loop holds the summing nodes still. Each swap moves a charge of Cin times the differential input "
        f"voltage through the electrodes, twice a chopper period, so the electrodes see a mean current of "
        f"2 f_chop Cin vin_diff. For the nominal Cin the differential input resistance is therefore about "
        f"1 / (2 f_chop Cin) = 1 / (2 x 50 kHz x 8 pF) = {rin / 1e6:.2f} MOhm, and a 10 mV electrode offset "
        f"draws {2 * F_CHOP_HZ * CIN_F * 10e-3 * 1e9:.0f} nA on average. The resistance is lower where Cin is "
        f"larger (the high-capacitance corner and the input plates' parasitic capacitance), and the electrode "
        f"current higher in proportion. The resistance loads the electrodes like a divider: with 2 kOhm on each "
        f"side the gain falls by about 4 kOhm / {rin / 1e6:.2f} MOhm, or {4e3 / rin * 100:.2f} %, which the gain "
        f"figures above already hold ({gain_least:.2f} to {gain_greatest:.2f} V/V). An electrode of 100 kOhm on "
        f"each side would lower the gain by about {200e3 / (rin + 200e3) * 100:.0f} % for the nominal Cin, and by "
        f"more where Cin is larger. The input switches' on-resistance is {ron_least:.2f} to {ron_greatest:.2f} kOhm over the "
        f"corners ({source_of('input_switch_ron')}, {run}). The common-mode input impedance is capacitive, "
        "because a common-mode voltage moves no charge when the sides are swapped.",
        "",
        "## Output spikes and sampling",
        "",
    ]
    if spikes:
        text += [
            f"Every clk_chop edge switches the feedback chopper and puts a short spike on the differential "
            f"output. In the function bench at tt ({EXTRACTED}, {run}), with {spikes['mean_mv']:.0f} mV at "
            f"the output, the spike reaches {spikes['spike_mv']:.2f} mV from the chopper period's mean and falls "
            f"back within {spikes['recovery_us']:.1f} us into the ripple of +/-{spikes['ripple_mv']:.2f} mV that "
            f"the Miller stage leaves between the edges. An ADC should sample at least 3 us after either clk_chop "
            f"edge, for example 15 us after a rising edge as the record testbench does, or average over whole "
            f"chopper periods, which also removes the ripple. The model carries no spikes and no ripple.",
            "",
        ]
    else:
        text += [f"{run} holds no function waveform, so the spikes are not measured here.", ""]

    text += [
        "## Wake-up and power-down",
        "",
        f"en low clears the sequencer at once, turns the bias off, opens every chopper switch, closes the "
        f"summing-node reset and pulls both outputs to vss. When en rises the bias starts at once, and the "
        f"sequencer counts rising edges of clk_ref (one tick is {TICK_US:.2f} us) from the first one after en:",
        "",
        "| Tick | Event |",
        "|---|---|",
        "| 0 | en rises, bias_en follows, the bias starts |",
        "| 1, 2 | en is synchronised into the clk_ref domain |",
        f"| {ticks['CHOP_TICK']} | chop_en rises, both phases of every input and feedback switch close with the "
        "summing nodes still held |",
        f"| {ticks['RELEASE_TICK']} | rst_sum falls, chopping starts at the next clk_chop edge and the output "
        "settles |",
        f"| {ticks['READY_TICK']} | ready rises |",
        "",
        f"ready therefore rises {(ticks['READY_TICK'] - 1) * TICK_US:.1f} to {ticks['READY_TICK'] * TICK_US:.1f} "
        f"us after en, depending on where en falls within a tick (tick {ticks['READY_TICK']} in every "
        f"whole-macro bench, {source_of('ready_tick_wakeup')}, {run}). The output is within 1 % of its final value "
        f"{least:.1f} to {greatest:.1f} us after en ({source_of('wakeup')}, {run}), ahead of ready. Data may be "
        f"used from ready on, or 500 us after en without reading ready. The power-down current is "
        f"{pd_least:.1f} to {pd_greatest:.1f} nA at 85 C with both clocks running.",
        "",
    ]
    if with_model:
        text += [
            "The sequencer (rtl/halec_seq.sv) is checked by its own bench around the model in Icarus (en pulses of "
            "many lengths, a glitch shorter than a tick, clk_ref stopped in power-down, the order of its outputs, "
            "ready at its tick with the output settled, and every output cleared by en low), by a reset test, and "
            "through the stock OpenROAD flow on sky130hd:",
            "",
        ] + sequencer_table(rows, run) + [""]
    text += [
        "## Application notes",
        "",
        f"- Simulate the macro's transistor netlist in ngspice at {SIM_OPTIONS_TEXT}, with clk_ref, clk_chop and "
        "en sources whose edges the time step resolves. The project's whole-macro benches write each 2 ns edge of "
        "those sources as ten linear pieces of 0.2 ns (benches/clocks.inc), so ngspice puts a breakpoint at every "
        "piece. At ngspice's default settings (reltol = 1e-3, trapezoidal integration) the sequencer's "
        "flip-flops can lose their state at a clk_ref edge.",
        "- en must be low while vdd ramps. The sequencer has no power-on reset of its own, and the weak pull-down "
        "holds a floating en low. A low pulse on en shorter than the en filter's threshold (10 to 25 ns over the "
        "corners) is ignored, and any longer one clears the whole sequencer.",
        "- clk_chop must run at 50 kHz with 50 % duty whenever ready is wanted, because chopping starts only at a "
        "clk_chop edge. clk_ref must run from en's rising edge until ready. Both clocks may keep running in "
        "power-down, where they are gated at their first gate.",
        "- The electrodes must not be driven while vdd is off. The input switches' junctions then conduct, "
        "and tens of uA pass from the electrodes into the unpowered supply.",
        "- The electrode offset must stay within +/-15 mV. It is amplified by 40 with the signal, and 15 mV "
        "puts the outputs 600 mV apart. A larger offset needs the DC servo that is not part of this macro.",
        "- A common-mode step of more than 0.2 V after ready moves the summing nodes, and only the "
        "pseudo-resistors bring them back, over seconds. Keep the electrodes' common mode within 0.2 V of its "
        "value at wake-up, or take en low and high again.",
        "",
    ]
    if records:
        text += [
            "## ECG-like records",
            "",
            f"{records['records']} ECG-like records ({', '.join(records['names'])}) were played through the "
            f"model by `{records['command']}` with {records['params']}, each with power-down between bursts of "
            f"en, electrode offsets that step between bursts (up to 300 mV, which the DC servo removes) and a 50 Hz "
            f"common-mode interferer. {records['passed']} of {records['records']} met every check (output against 40 "
            f"times the input less the servo's correction within the bound that the model's gain and bandwidth "
            f"give, the servo's acquisition and walk, no clipping, ready before the data is used). doc/ecg_records.md "
            f"holds the results and doc/ecg_record.png a record (model).",
            "",
        ]
    else:
        text += ["## ECG-like records", "", "No ECG-like record was played through the model for this datasheet.",
                 ""]

    text += [
        "## Macro",
        "",
        "The macro is 922.76 x 291.04 um (layout/halec.py, drawn layout), a whole number of sky130hd sites and of "
        "metal3 pitches. `make views` writes its LEF abstract (build/lef/halec.lef, SYMMETRY X Y, antenna areas "
        "from the flat extraction) and a blackbox Verilog module of its ports (build/verilog/halec.v). vdd and "
        "vss are the 4 um metal4 sides of the supply rings along the left and right edges, and metal5 is blocked "
        "everywhere else, so an integrator's metal5 grid lands on the macro there alone. Every signal pin is a "
        "0.3 um wide metal3 pin, 2.04 um long, at the edge, with its centre on a metal3 track of the sky130hd "
        "platform (0.34 um offset, 0.68 um pitch) when the macro's origin lies on those tracks.",
        "",
        "| Pin | Edge | x of the pin's centre (um) |",
        "|---|---|---|",
        "| inp, inn | top | 62.22, 64.26 |",
        "| outp, outn | top | 306.34, 308.38 |",
        "| en | bottom | 761.26 |",
        "| clk_ref, ready | bottom | 814.98, 819.06 |",
        "| clk_chop | bottom | 900.66 |",
        "",
        "## Plots",
        "",
        "| Plot | Source |",
        "|---|---|",
        "| doc/static_gain.png | closed-loop gain against frequency, switches static, extracted blocks |",
        "| doc/input_noise.png | input noise density against frequency, .noise estimate, extracted blocks |",
        "| doc/offset_histogram.png | offset over mismatch seeds, extracted blocks |",
        "| doc/function_tt.png | wake-up and electrode polarity reversal at tt, extracted blocks |",
        "| doc/ecg_record.png | an ECG-like record through the model |",
        "| doc/halec.png | layout of the macro |",
        "| doc/halec_core.png | layout of the drawn core |",
        "",
    ]
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="name of the CI run, for example 'CI run of commit 78da6fc'")
    parser.add_argument("values", type=Path, help="the run's build/signoff/halec/spec/values.csv")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--records", type=Path, help="doc/ecg_records.md of the model's records")
    parser.add_argument("--without-model", action="store_true", help="the run has no model rows yet")
    parser.add_argument("--offsets", type=Path, help="doc/offset_100seeds.md of a mismatch run outside CI")
    args = parser.parse_args(argv)
    try:
        rows = read_values(args.values)
        function_run = args.values.parent / "function" / "tt"
        spikes = chopper_spikes(function_run) if function_run.is_dir() else None
        records = records_summary(args.records) if args.records else None
        offsets = offset_summary(args.offsets) if args.offsets else None
        text = datasheet(rows, args.run, args.values, spikes, records, not args.without_model, offsets)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

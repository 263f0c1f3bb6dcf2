#!/usr/bin/env python3
"""HALEC model bench: the model's parameters from block runs at one corner, its own figures and its gain error."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHOP_PERIOD = measure.CHOP_PERIOD
PARAMETERS = ["vdd", "cin", "cfb", "c_sum", "a_dc", "f_unity", "vn_density", "offset", "t_bias", "seed"]
NOISE_SEED = 1

# windows of the chopped transistor run: chopping starts at 105 us, the electrodes reverse at 305 us
TRANSISTOR_WINDOWS = (145e-6, 305e-6, 345e-6, 505e-6)
# windows of the model's gain case: chopping starts at 205 us, the electrodes reverse at 705 us
MODEL_WINDOWS = (245e-6, 705e-6, 745e-6, 1105e-6)
TONES = (100.0, 2000.0)
TONE_WINDOW = (1e-3, 11e-3)
WAKE_TOLERANCE = 4e-3

# The servo's figures exist at tt only, so every corner's model carries them.
SERVO_PARAMETERS = ROOT / "model/servo_params_tt.txt"
# The gain, tone and wake-up cases wake the macro with a held coarse code of 0, as after an earlier acquisition at an
# offset below the first step. The gain and wake-up cases end before the first slow transfer. The tone case keeps the
# fine integrator still, because its 10 ms fit takes the servo's few sampled steps as tone content, and tones_servo
# runs the same tones with the transfers, for the record.
HELD = "+servo_held=0"
STILL = "+servo_still"
CLK_REF_PERIOD = 2 * 15.2588e-6
CLK_REF_FIRST_RISE = 7e-6
SERVO_STEADY = (0.3, 4.3)
SERVO_BAND = (0.5, 150.0)


# decks

def flatten(path, root=ROOT, depth=0):
    """Lines of a deck with every relative .include replaced by the file's own lines, paths from root."""
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not Path(match.group(1).strip('"')).is_absolute():
            lines += flatten(root / match.group(1).strip('"'), root, depth + 1)
        else:
            lines.append(line)
    return lines


def corner_deck(template, header, netlist):
    """A bench deck with the corner's header and cells included after its title line."""
    lines = flatten(template)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_ngspice(deck, folder):
    """Runs one deck in folder and returns its output; fails on an exit code or an ngspice error."""
    log = folder / Path(deck).with_suffix(".log").name
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice ended with {result.returncode}: {'; '.join(errors[:3])}")
    return text


def printed(text, names):
    """The last value printed as 'name = number' for each name; fails if one is missing or not a number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"no line '{name} = number'")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name} = {found[-1]} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} = {found[-1]} is not finite")
    return values


# parameters

def capacitors(values):
    """Cin and Cfb of one side as the loop sees them, from the array's charges on both summing nodes."""
    cin = (values["cin_pp"] - values["cin_np"] + values["cin_nn"] - values["cin_pn"]) / 2
    cfb = (values["cfb_pp"] - values["cfb_np"] + values["cfb_nn"] - values["cfb_pn"]) / 2
    if not cin > 0 or not cfb > 0:
        raise MeasureError(f"Cin {cin:g} F and Cfb {cfb:g} F must both be positive")
    return cin, cfb


def one_pole(frequency, gain, loop):
    """DC gain, one-pole unity-gain frequency and feedback factor of the OTA.

    gain is the OTA's A(f) from the summing nodes to the outputs and loop the differential loop
    gain T(f) = A(f) beta(f). At the loop's crossover, where |T| falls through 1, the OTA must
    fall at 20 dB a decade, and |A| f there is the unity-gain frequency of its one-pole fit. The
    DC gain is |A| at the lowest frequency, which must lie below the OTA's dominant pole.
    """
    magnitude, loop_magnitude = np.abs(gain), np.abs(loop)
    if abs(magnitude[0] / magnitude[1] - 1) > 1e-3:
        raise MeasureError(f"the OTA gain still changes at {frequency[0]:g} Hz, below its dominant pole")
    a_dc = float(magnitude[0])
    falls = np.nonzero((loop_magnitude[:-1] >= 1) & (loop_magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    k = falls[-1]
    fraction = math.log(loop_magnitude[k]) / (math.log(loop_magnitude[k]) - math.log(loop_magnitude[k + 1]))
    crossover = float(frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction)
    slope = math.log(magnitude[k + 1] / magnitude[k]) / math.log(frequency[k + 1] / frequency[k])
    if abs(slope + 1) > 0.05:
        raise MeasureError(f"the OTA falls at {slope:.2f} decades a decade at {crossover:.3g} Hz, not one pole")
    at_crossover = float(np.exp(np.interp(math.log(crossover), np.log(frequency), np.log(magnitude))))
    beta = 1.0 / at_crossover
    return a_dc, at_crossover * crossover, beta


def summing_capacitance(cin, cfb, beta):
    """Capacitance at a summing node besides Cin and Cfb, from the loop's feedback factor."""
    rest = cfb / beta - cin - cfb
    if rest < 0:
        raise MeasureError(f"feedback factor {beta:g} is above Cfb / (Cin + Cfb)")
    return rest


def write_parameters(path, values, command):
    """The model's parameter file: a line naming its generator, then 'name value' lines."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by {command}"]
    lines += [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# gain from a reversal

def settled_level(centres, means):
    """Final value of chopper-period means that settle like one pole: A + B exp(-t / tau), fitted.

    tau is searched on a log scale from 1 us to 1 ms, with A and B found by least squares at each
    tau. A best tau at either end, or a residue above 0.1 % of the level, means the record does
    not settle like one pole, which fails.
    """
    centres, means = np.asarray(centres, float), np.asarray(means, float)
    if len(centres) < 5:
        raise MeasureError("fewer than five periods to fit")
    time = centres - centres[0]

    def residual(log_tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / math.exp(log_tau))])
        solution, _, _, _ = np.linalg.lstsq(basis, means, rcond=None)
        return float(np.sum((basis @ solution - means) ** 2)), solution

    low, high = math.log(1e-6), math.log(1e-3)
    grid = np.linspace(low, high, 121)
    scores = [residual(value)[0] for value in grid]
    best = int(np.argmin(scores))
    if best in (0, len(grid) - 1):
        raise MeasureError("the period means do not settle like one pole")
    left, right = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
        if residual(inner_left)[0] < residual(inner_right)[0]:
            right = inner_right
        else:
            left = inner_left
    score, solution = residual((left + right) / 2)
    if math.sqrt(score / len(means)) > 1e-3 * max(abs(solution[0]), 1e-3):
        raise MeasureError("the period means leave a residue that one pole does not explain")
    return float(solution[0]), math.exp((left + right) / 2)


def reversal_gain(wave, windows):
    """Gain, output offset and time constant from a DC input reversed once.

    windows gives the start and end of the settled part before the reversal and after it. Each
    part is cut into whole chopper periods, its final level fitted, and the gain is the change of
    the output over the change of the input, which is held and taken as its median in each part.
    The two levels' mean is the output offset.
    """
    first_start, first_stop, second_start, second_stop = windows
    levels, inputs, taus = [], [], []
    for start, stop in ((first_start, first_stop), (second_start, second_stop)):
        centres, output = measure.window_means(wave["time"], wave["vod"], start, stop)
        level, tau = settled_level(centres, output)
        levels.append(level)
        taus.append(tau)
        inside = (wave["time"] > start) & (wave["time"] < stop)
        inputs.append(float(np.median(wave["vid"][inside])))
    swing = inputs[0] - inputs[1]
    if abs(swing) < 1e-3:
        raise MeasureError("the electrode voltage was not reversed")
    gain = (levels[0] - levels[1]) / swing
    if not gain > 0:
        raise MeasureError(f"the output moved against the input (gain {gain:g})")
    return gain, (levels[0] + levels[1]) / 2, max(taus)


def gain_error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"transistor gain {transistors:g} is not positive")
    return abs(model - transistors) / transistors * 100


# model runs

def wake_time(wave):
    """Enable edge to the chopper-period mean of the output within 4 mV of its final value."""
    time = wave["time"]
    enable = measure.edge_time(time, wave["en"], 0.5)
    grid, output = measure.trailing_mean(time, wave["vod"])
    final = measure.mean_over(time, wave["vod"], time[-1] - 5 * CHOP_PERIOD, time[-1])
    if abs(final) < 0.2:
        raise MeasureError(f"the output settles at {final * 1e3:.1f} mV, not near 400 mV")
    return measure.settling_time(grid, output, final, WAKE_TOLERANCE, enable), final


def tone_bandwidth(wave):
    """Gain at 100 Hz and the one-pole bandwidth through the gains at 100 Hz and 2 kHz."""
    centres, vid = measure.window_means(wave["time"], wave["vid"], *TONE_WINDOW)
    _, vod = measure.window_means(wave["time"], wave["vod"], *TONE_WINDOW)
    inputs = measure.tone_amplitudes(centres, vid, TONES)
    outputs = measure.tone_amplitudes(centres, vod, TONES)
    gain_low, gain_high = outputs[0][0] / inputs[0][0], outputs[1][0] / inputs[1][0]
    return gain_low, measure.bandwidth_from_tones(gain_low, TONES[0], gain_high, TONES[1])


def ref_tick(en_rise, event):
    """clk_ref tick after the enable edge that the model bench's event (taken at the next falling edge) belongs to."""
    first = CLK_REF_FIRST_RISE + math.ceil((en_rise - CLK_REF_FIRST_RISE) / CLK_REF_PERIOD) * CLK_REF_PERIOD
    if event < first:
        raise MeasureError(f"the event at {event * 1e6:.1f} us comes before the first clk_ref tick after en")
    return math.floor((event - first) / CLK_REF_PERIOD) + 1


def band_rms(time, value, low, high):
    """RMS of a uniformly sampled record between low and high (Hz), from a Hann-windowed periodogram.

    The record's straight-line trend is removed first, so that a slow drift does not leak into the band.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 64:
        raise MeasureError(f"{len(time)} samples are too few for a spectrum")
    steps = np.diff(time)
    if np.any(np.abs(steps - steps.mean()) > 1e-4 * steps.mean()):
        raise MeasureError("the record is not sampled uniformly")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the record holds a value that is not finite")
    rate = 1.0 / steps.mean()
    if not 0 < low < high < rate / 2:
        raise MeasureError(f"the band {low:g} to {high:g} Hz does not fit a record sampled at {rate:g} Hz")
    if len(time) / rate < 2.0 / low:
        raise MeasureError(f"{len(time) / rate:.2f} s is too short for a band from {low:g} Hz")
    residue = value - np.polyval(np.polyfit(time - time[0], value, 1), time - time[0])
    window = np.hanning(len(residue))
    spectrum = np.fft.rfft(residue * window)
    frequency = np.fft.rfftfreq(len(residue), 1.0 / rate)
    inside = (frequency >= low) & (frequency <= high)
    power = 2.0 * np.sum(np.abs(spectrum[inside]) ** 2) / (len(residue) * np.sum(window ** 2))
    return math.sqrt(power)


def servo_figures(wave, transfer_gain):
    """Acquisition, code, residue, transfer rate, corner and in-band activity of the servo case."""
    enable = measure.edge_time(wave["time"], wave["en"], 0.5)
    ended = np.nonzero((wave["acquiring"][:-1] == 1) & (wave["acquiring"][1:] == 0))[0]
    if len(ended) != 1:
        raise MeasureError(f"the servo case holds {len(ended)} ends of an acquisition, not one")
    tick = ref_tick(enable, wave["time"][ended[0] + 1])
    steady = (wave["time"] >= SERVO_STEADY[0] - 1e-9) & (wave["time"] <= SERVO_STEADY[1] + 1e-9)
    if np.count_nonzero(steady) < 1000 or wave["time"][-1] < SERVO_STEADY[1] - 1e-3:
        raise MeasureError("the servo case ends before its steady state is recorded")
    codes = np.unique(wave["code"][steady])
    if len(codes) != 1:
        raise MeasureError(f"the coarse code moves in steady state ({', '.join(f'{code:+.0f}' for code in codes)})")
    time, correction = wave["time"][steady], wave["servo"][steady]
    rate = (wave["transfers"][steady][-1] - wave["transfers"][steady][0]) / (time[-1] - time[0])
    if rate <= 0:
        raise MeasureError("the fine integrator takes no transfer in steady state")
    return {"acquisition_tick": tick, "code": float(codes[0]),
            "residue_uv": float(np.mean(wave["vid"][steady] - correction)) * 1e6,
            "transfers_per_s": rate, "corner_hz": transfer_gain * rate / (2 * math.pi),
            "inband_uvrms": band_rms(time, correction, *SERVO_BAND) * 1e6}


def servo_parameter(path, name):
    """One figure of the servo's parameter file; the model itself refuses a bad file."""
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: {name} {words[1]} is not a number") from None
    raise MeasureError(f"{path}: no {name}")


MODEL_COLUMNS = ["vid", "vod", "vcm", "ready", "en", "servo", "code", "acquiring", "transfers"]
CASES = {"wake": ("wake", [HELD]), "gain": ("gain", [HELD]), "tones": ("tones", [HELD, STILL]),
         "tones_servo": ("tones", [HELD]), "servo": ("servo", []), "acquire": ("acquire", [])}
BENCH_CASES = ("wake", "gain", "tones", "tones_servo", "servo")


def run_model(folder, parameters, servo_parameters=SERVO_PARAMETERS, cases=BENCH_CASES, extra=()):
    """Compiles the model with the sequencer, the servo's control and its stimulus, runs the cases, returns the
    waveforms."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model/halec_model.sv", ROOT / "model/halec_servo_model.sv", ROOT / "rtl/halec_seq.sv",
               ROOT / "rtl/halec_servo_ctl.sv", ROOT / "benches/model_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()[:400]}")
    waves = {}
    for case in cases:
        stimulus, arguments = CASES[case]
        out = folder / f"model_{case}.txt"
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+servo={servo_parameters}",
                                 *arguments, *extra, f"+case={stimulus}", f"+out={out}"], capture_output=True,
                                text=True)
        (folder / f"model_{case}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasureError(f"the model's {case} case failed: {(result.stdout + result.stderr).strip()[-400:]}")
        waves[case] = measure.read_wrdata(out, MODEL_COLUMNS)
    return waves


# bench

def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ.get("SIGNOFF_CORNER", "?"), measure.supply())
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; the bench runs under signoff") from None


def core_figures(folder, header, netlist):
    """Capacitors, OTA and noise from the static core."""
    deck = folder / "model_core.sp"
    deck.write_text(corner_deck(ROOT / "benches/model_core.sp", header, netlist))
    text = run_ngspice(deck, folder)
    values = printed(text, ["vn_50khz", "cin_pp", "cin_np", "cin_nn", "cin_pn",
                            "cfb_pp", "cfb_np", "cfb_nn", "cfb_pn"])
    cin, cfb = capacitors(values)
    frequency, gain = measure.read_complex(folder / "model_core_gain.txt")
    loop_frequency, loop = measure.read_loop(folder / "model_core_loop")
    if len(frequency) != len(loop_frequency) or np.any(frequency != loop_frequency):
        raise MeasureError("the gain and loop-gain runs have different frequencies")
    a_dc, f_unity, beta = one_pole(frequency, gain, loop)
    return {"cin": cin, "cfb": cfb, "c_sum": summing_capacitance(cin, cfb, beta), "a_dc": a_dc,
            "f_unity": f_unity, "vn_density": values["vn_50khz"] * 1e-9}


def bias_start(folder, header, netlist):
    deck = folder / "model_bias.sp"
    deck.write_text(corner_deck(ROOT / "benches/startup.sp", header, netlist))
    value = printed(run_ngspice(deck, folder), ["t_start_enable_us"])["t_start_enable_us"]
    if not 0 <= value < 100:
        raise MeasureError(f"the bias takes {value:g} us to start")
    return value * 1e-6


def transistor_gain(folder, header, netlist):
    deck = folder / "model_chopped.sp"
    deck.write_text(corner_deck(ROOT / "benches/model_chopped.sp", header, netlist))
    run_ngspice(deck, folder)
    wave = measure.read_wrdata(folder / "model_chopped.txt", ["vid", "vod", "phi1"])
    measure.chopping(wave["time"], wave["phi1"], TRANSISTOR_WINDOWS[0], TRANSISTOR_WINDOWS[-1])
    return reversal_gain(wave, TRANSISTOR_WINDOWS)


def model_figures(folder, parameter_file):
    """Gain, bandwidth, wake-up time and final output of the model on one parameter file, and the servo's figures."""
    waves = run_model(folder, parameter_file)
    gain, _, _ = reversal_gain(waves["gain"], MODEL_WINDOWS)
    _, bandwidth = tone_bandwidth(waves["tones"])
    wake, final = wake_time(waves["wake"])
    servo = servo_figures(waves["servo"], servo_parameter(SERVO_PARAMETERS, "transfer_gain"))
    servo["bw_hz"] = tone_bandwidth(waves["tones_servo"])[1]
    return gain, bandwidth, wake, final, servo


def print_servo(servo):
    print(f"servo_acquisition_tick = {servo['acquisition_tick']}")
    print(f"servo_code = {servo['code']:+.0f}")
    print(f"servo_residue_uv = {servo['residue_uv']:.3f}")
    print(f"servo_transfers_per_s = {servo['transfers_per_s']:.1f}")
    print(f"servo_corner_hz = {servo['corner_hz']:.4f}")
    print(f"servo_inband_uvrms = {servo['inband_uvrms']:.4f}")
    print(f"servo_bw_hz = {servo['bw_hz']:.1f}")


def alone(parameters, folder):
    """The model on a committed parameter file, with no transistor run."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        gain, bandwidth, wake, final, servo = model_figures(folder, parameters.resolve())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"gain_vv = {gain:.5f}")
    print(f"bw_hz = {bandwidth:.1f}")
    print(f"t_wake_us = {wake * 1e6:.2f}")
    print(f"vout_final_mv = {final * 1e3:.2f}")
    print_servo(servo)
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--alone":
        return alone(Path(sys.argv[2]), Path(sys.argv[3]))
    if len(sys.argv) != 1:
        print("usage: benches/model.py (under signoff), or benches/model.py --alone PARAMETERS FOLDER", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, corner, vdd = environment()
        parameters = {"vdd": vdd, "seed": NOISE_SEED}
        parameters.update(core_figures(folder, header, netlist))
        parameters["t_bias"] = bias_start(folder, header, netlist)
        gain_transistors, offset_out, tau_transistors = transistor_gain(folder, header, netlist)
        parameters["offset"] = offset_out / gain_transistors

        parameter_file = folder / "halec_params.txt"
        write_parameters(parameter_file, parameters,
                         f"benches/model.py at corner {corner} (signoff sim signoff/halec.toml model --corner {corner})")
        gain_model, bandwidth, wake, final, servo = model_figures(folder, parameter_file)
        error = gain_error_pct(gain_model, gain_transistors)
    except MeasureError as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1

    print(f"cin_pf = {parameters['cin'] * 1e12:.5g}")
    print(f"cfb_ff = {parameters['cfb'] * 1e15:.5g}")
    print(f"c_sum_pf = {parameters['c_sum'] * 1e12:.4g}")
    print(f"a_dc_db = {20 * math.log10(parameters['a_dc']):.4g}")
    print(f"f_unity_khz = {parameters['f_unity'] * 1e-3:.5g}")
    print(f"vn_nv = {parameters['vn_density'] * 1e9:.4g}")
    print(f"t_bias_us = {parameters['t_bias'] * 1e6:.4g}")
    print(f"offset_transistors_uv = {parameters['offset'] * 1e6:.4g}")
    print(f"tau_transistors_us = {tau_transistors * 1e6:.4g}")
    print(f"gain_transistors_vv = {gain_transistors:.5f}")
    print(f"gain_vv = {gain_model:.5f}")
    print(f"bw_hz = {bandwidth:.1f}")
    print(f"t_wake_us = {wake * 1e6:.2f}")
    print(f"vout_final_mv = {final * 1e3:.2f}")
    print(f"gain_error_pct = {error:.4f}")
    print_servo(servo)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402


def patched(source, tmp_path, *edits):
    """A copy of a source file with each (old, new) edit made exactly once."""
    text = Path(source).read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    copy = tmp_path / Path(source).name
    copy.write_text(text)
    return copy


def params_with(tmp_path, name, scale):
    lines = []
    for line in logic.PARAMS.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == name:
            line = f"{name} {float(fields[1]) * scale!r}"
        lines.append(line)
    assert any(line.startswith(f"{name} ") for line in lines)
    copy = tmp_path / "params.txt"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# the sequencer, the servo's control and the model as they are
def test_design_passes(tmp_path):
    figures, kinds, servo_kinds, _ = logic.run(tmp_path)
    assert figures["bench_failures"] == 0 and figures["reset_unknowns"] == 0
    assert figures["servo_failures"] == 0 and figures["servo_checks"] > 0
    assert not kinds and not servo_kinds
    assert figures["servo_code_p300"] == 7 and figures["servo_code_n300"] == -7 and figures["servo_code_0"] == 0
    assert figures["servo_step_ticks"] == 32
    assert figures["servo_drift_steps_up"] == 1 and figures["servo_drift_steps_down"] == 1


# each kind of check on a wrong design
def fails_with(tmp_path, kind, rtl=logic.RTL, params=logic.PARAMS):
    figures, kinds, _, _ = logic.run(tmp_path / "run", rtl=rtl, params=params)
    assert kinds[kind] > 0, dict(kinds)
    assert figures["bench_failures"] >= kinds[kind]


def test_ready_a_tick_late_fails_tick(tmp_path):
    rtl = patched(logic.RTL, tmp_path, ("READY_TICK   = 15", "READY_TICK   = 16"))
    fails_with(tmp_path, "tick", rtl=rtl)


def test_bias_after_synchroniser_fails_order(tmp_path):
    rtl = patched(logic.RTL, tmp_path, ("assign bias_en = en;", "assign bias_en = en && sync[1];"))
    fails_with(tmp_path, "order", rtl=rtl)


def test_slow_loop_fails_settle(tmp_path):
    fails_with(tmp_path, "settle", params=params_with(tmp_path, "f_unity", 1 / 30))


def test_half_gain_fails_output(tmp_path):
    fails_with(tmp_path, "output", params=params_with(tmp_path, "cin", 0.5))


def test_reset_held_open_in_power_down_fails_clear(tmp_path):
    rtl = patched(logic.RTL, tmp_path, ("assign rst_sum = ~released;", "assign rst_sum = ~released & en;"))
    fails_with(tmp_path, "clear", rtl=rtl)


def test_clear_that_waits_for_clk_ref_fails_idle(tmp_path):
    clocked = "    // registered outputs, free of decode glitches\n    always_ff @(negedge clk_gated_n)"
    rtl = patched(logic.RTL, tmp_path, ("assign clk_gated_n = ~clk_ref & en;", "assign clk_gated_n = ~clk_ref;"),
                  ("    // registered outputs, free of decode glitches\n"
                   "    always_ff @(negedge clk_gated_n or negedge en)", clocked))
    fails_with(tmp_path, "idle", rtl=rtl)


def test_output_without_clear_counts_unknowns(tmp_path):
    rtl = patched(logic.RTL, tmp_path, ("            chop_en  <= 1'b0;\n", ""))
    figures, _, _, _ = logic.run(tmp_path / "run", rtl=rtl)
    assert figures["reset_unknowns"] == 6


# the servo's control on a wrong design
def servo_fails_with(tmp_path, kind, *edits):
    servo_rtl = patched(logic.SERVO_RTL, tmp_path, *edits)
    figures, kinds, _ = logic.run_servo(tmp_path / "run", servo_rtl=servo_rtl)
    assert kinds[kind] > 0, dict(kinds)
    assert figures["servo_failures"] == sum(kinds.values())
    return figures


def test_planted_hold_clear_fails_wake(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "servo_hold_cleared.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    figures, kinds, _ = logic.run_servo(tmp_path / "run", servo_rtl=copy / "rtl" / "halec_servo_ctl.sv")
    assert kinds["wake"] > 0 and kinds["pulse"] > 0, dict(kinds)
    assert figures["servo_failures"] > 0


def test_servo_steps_the_wrong_way_fails_drift(tmp_path):
    servo_fails_with(tmp_path, "drift", ("next_code         = step_up ? held + 1'b1 : held - 1'b1;",
                                         "next_code         = step_up ? held - 1'b1 : held + 1'b1;"))


def test_servo_slow_step_tick_fails_step(tmp_path):
    figures = servo_fails_with(tmp_path, "step", ("parameter int STEP_DIVIDE    = 32,", "parameter int STEP_DIVIDE    = 64,"))
    assert figures["servo_step_ticks"] == 64


def test_servo_search_on_inverted_comparator_fails_acquire(tmp_path):
    servo_fails_with(tmp_path, "acquire", ("if (search_bit >= 0 && !positive_q)", "if (search_bit >= 0 && positive_q)"))


def test_servo_step_without_recentre_fails_drift(tmp_path):
    servo_fails_with(tmp_path, "drift", ("            centre <= write_code;\n        end\n    end",
                                         "            centre <= 1'b0;\n        end\n    end"))


SERVO_OUTPUT = (ROOT / "tests" / "cases" / "logic_servo_output.txt").read_text()


def test_servo_figures_and_failures_read():
    figures, kinds = logic.servo_result(SERVO_OUTPUT)
    assert figures["servo_failures"] == 2 and figures["servo_checks"] == 98
    assert kinds == {"wake": 1, "drift": 1}
    assert figures["servo_code_n300"] == -7 and figures["servo_drift_jump_uv_up"] == -1820
    assert figures["servo_acquire_ticks_p300"] == 40 and figures["servo_step_ticks"] == 32


def test_servo_count_must_match_fail_lines():
    with pytest.raises(LogicError, match="FAIL lines"):
        logic.servo_result(SERVO_OUTPUT.replace("servo_failures = 2", "servo_failures = 1"))
    with pytest.raises(LogicError, match="FAIL lines"):
        logic.servo_result(SERVO_OUTPUT.replace("FAIL at 27633.667 us: wake:", "FAILED at 27633.667 us: wake:"))


def test_servo_missing_garbled_or_repeated_figure_fails():
    with pytest.raises(LogicError, match="no servo_step_ticks"):
        logic.servo_result(SERVO_OUTPUT.replace("servo_step_ticks = 32\n", ""))
    with pytest.raises(LogicError, match="no servo_code_p300"):
        logic.servo_result(SERVO_OUTPUT.replace("servo_code_p300 = 7", "servo_code_p300 = 7.0"))
    with pytest.raises(LogicError, match="printed twice"):
        logic.servo_result(SERVO_OUTPUT + "servo_code_0 = 0\n")
    with pytest.raises(LogicError, match="no en pulse"):
        logic.servo_result(SERVO_OUTPUT.replace("servo_en_pulses = 25", "servo_en_pulses = 0"))


# the runner itself
def test_compile_error_fails(tmp_path):
    rtl = patched(logic.RTL, tmp_path, ("endmodule", "endmodul"))
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run", rtl=rtl)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(LogicError, match="missing parameter file"):
        logic.run(tmp_path / "run", params=tmp_path / "nothing.txt")


def test_model_fatal_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vdd 1.8\n")
    with pytest.raises(LogicError, match="vvp exited"):
        logic.run(tmp_path / "run", params=params)


BENCH_OUTPUT = """FAIL at 5752.563 us: tick: ready rose at clk_ref tick 3, not 15
FAIL at 5752.563 us: order: ready rose before rst_sum fell
bench_checks = 1905
bench_wakes = 6
bench_failures = 2
"""


def test_failures_counted_by_kind():
    failures, kinds = logic.bench_result(BENCH_OUTPUT)
    assert failures == 2
    assert kinds == {"tick": 1, "order": 1}


def test_count_must_match_fail_lines():
    with pytest.raises(LogicError, match="FAIL lines"):
        logic.bench_result(BENCH_OUTPUT.replace("bench_failures = 2", "bench_failures = 0"))


def test_missing_or_repeated_figure_fails():
    with pytest.raises(LogicError, match="no bench_wakes"):
        logic.bench_result(BENCH_OUTPUT.replace("bench_wakes = 6\n", ""))
    with pytest.raises(LogicError, match="printed twice"):
        logic.reset_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")
    with pytest.raises(LogicError, match="no reset_unknowns"):
        logic.reset_unknowns("reset_unknowns = x\n")


def test_bench_without_a_wake_fails():
    with pytest.raises(LogicError, match="no wake-up"):
        logic.bench_result(BENCH_OUTPUT.replace("bench_wakes = 6", "bench_wakes = 0"))

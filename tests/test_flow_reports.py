import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# routing violations
def test_violations_counted_from_the_report():
    assert run_flow.drc_violations(text("drc_two.rpt"), text("route_two.log")) == 2


def test_clean_route_reads_zero():
    assert run_flow.drc_violations(text("drc_clean.rpt"), text("route_clean.log")) == 0


def test_report_and_log_must_agree():
    with pytest.raises(FlowError, match="log"):
        run_flow.drc_violations(text("drc_clean.rpt"), text("route_two.log"))
    with pytest.raises(FlowError, match="log"):
        run_flow.drc_violations(text("drc_two.rpt"), text("route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="unparsed"):
        run_flow.drc_violations(text("drc_garbled.rpt"), text("route_two.log"))


def test_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.drc_violations(text("drc_clean.rpt"), text("route_no_count.log"))


# slack
def test_slow_corner_worse():
    worst = run_flow.worst_slacks(text("corner_slow_worse.rpt"), text("finish_slow_worse.rpt"))
    assert worst == {"setup": 12203.3145, "hold": 0.0875}


def test_fast_corner_worse():
    worst = run_flow.worst_slacks(text("corner_fast_worse.rpt"), text("finish_fast_worse.rpt"))
    assert worst == {"setup": 12203.3145, "hold": -0.042}


def test_corner_report_must_match_the_final_report():
    with pytest.raises(FlowError, match="hold"):
        run_flow.worst_slacks(text("corner_slow_worse.rpt"), text("finish_fast_worse.rpt"))


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no hold slack at corner fast"):
        run_flow.corner_slacks(text("corner_missing_fast_hold.rpt"))


def test_garbled_corner_report_fails():
    with pytest.raises(FlowError, match="unparsed"):
        run_flow.corner_slacks(text("corner_garbled.rpt"))


def test_final_report_without_hold_section_fails():
    with pytest.raises(FlowError, match="path_delay min"):
        run_flow.worst_slacks(text("corner_slow_worse.rpt"), text("finish_no_hold.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        run_flow.figures(tmp_path, tmp_path)


def test_all_figures_from_one_run(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text(text("corner_fast_worse.rpt"))
    (reports / "6_finish.rpt").write_text(text("finish_fast_worse.rpt"))
    (reports / "5_route_drc.rpt").write_text(text("drc_two.rpt"))
    (logs / "5_2_route.log").write_text(text("route_two.log"))
    assert run_flow.figures(reports, logs) == {"route_violations": 2, "setup_slack_ns": 12203.3145,
                                               "hold_slack_ns": -0.042}


def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert run_flow.main(["--work", str(tmp_path / "run")]) == 1

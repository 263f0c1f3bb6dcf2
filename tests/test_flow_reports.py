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


# netlist kept
def test_same_netlist_has_no_change():
    assert run_flow.netlist_changes(text("netlist_seq.v"), text("netlist_final_same.v")) == []


def test_resized_cell_is_a_change():
    assert run_flow.netlist_changes(text("netlist_seq.v"), text("netlist_final_resized.v")) == [
        "_3_ changed from sky130_fd_sc_hd__buf_2 to sky130_fd_sc_hd__buf_4"]


def test_clock_buffer_is_a_change():
    changes = run_flow.netlist_changes(text("netlist_seq.v"), text("netlist_final_buffered.v"))
    assert changes == ["added clkbuf_0 (sky130_fd_sc_hd__clkbuf_1)", "_1_ (sky130_fd_sc_hd__nor2b_1) has other connections",
                       "_2_ (sky130_fd_sc_hd__dfrtn_1) has other connections"]


def test_garbled_netlist_fails():
    with pytest.raises(FlowError, match="unparsed"):
        run_flow.netlist_changes(text("netlist_seq.v"), text("netlist_final_garbled.v"))


def test_netlist_without_module_fails():
    with pytest.raises(FlowError, match="no module"):
        run_flow.read_netlist("wire a;\n")


# routed layout
def routed_library(path, top="halec_seq", supply="VDD"):
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library()
    cell = library.new_cell(top)
    cell.add(gdstk.rectangle((0, 30.1), (0.8, 30.4), layer=70, datatype=16))
    cell.add(gdstk.Label(supply, (40, 38), layer=72, texttype=5))
    library.write_gds(str(path))
    return gdstk


def test_gds_gets_schematic_supply_names_and_metal_under_pins(tmp_path):
    gdstk = routed_library(tmp_path / "6_final.gds")
    run_flow.write_gds(tmp_path / "6_final.gds", tmp_path / "out" / "halec_seq.gds")
    cell = gdstk.read_gds(str(tmp_path / "out" / "halec_seq.gds")).top_level()[0]
    assert [label.text for label in cell.labels] == ["vdd"]
    assert sorted((polygon.layer, polygon.datatype) for polygon in cell.polygons) == [(70, 16), (70, 20)]


def test_gds_without_the_top_cell_fails(tmp_path):
    routed_library(tmp_path / "6_final.gds", top="other")
    with pytest.raises(FlowError, match="no top cell"):
        run_flow.write_gds(tmp_path / "6_final.gds", tmp_path / "halec_seq.gds")


def test_gds_without_supply_labels_fails(tmp_path):
    routed_library(tmp_path / "6_final.gds", supply="A")
    with pytest.raises(FlowError, match="no supply label"):
        run_flow.write_gds(tmp_path / "6_final.gds", tmp_path / "halec_seq.gds")

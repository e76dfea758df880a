# Flow report parser

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_route_clean():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_route_dirty_matches_report():
    assert flow.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 2


def test_route_clean_log_with_listed_violations_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt"))


def test_route_without_count_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_worst_slacks():
    assert flow.worst_slacks(case("sta_slow.log")) == {"max": 0.312, "min": 0.0861}


def test_missing_hold_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(case("sta_no_hold.log"))


def test_unparsed_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks("worst slack max INF\nworst slack min 0.1\n")


def test_cells_and_area():
    text = case("report.log")
    assert flow.cell_usage(text) == 1354
    assert flow.design_area(text) == 12245


def test_missing_cell_report_raises():
    with pytest.raises(flow.ReportError):
        flow.cell_usage("Design area 12245 um^2 53% utilization.\n")
    with pytest.raises(flow.ReportError):
        flow.design_area(case("finish.rpt"))


def test_power_by_corner():
    assert flow.corner_power(case("finish.rpt")) == {"slow": 2.75e-3, "fast": 4.00e-3}


def test_missing_power_corner_raises():
    with pytest.raises(flow.ReportError):
        flow.corner_power(case("finish_one_corner.rpt"))


def test_missing_power_section_raises():
    with pytest.raises(flow.ReportError):
        flow.corner_power(case("report.log"))


def test_missing_report_file_raises(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "6_finish.rpt")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# route log

def test_last_routing_pass_counts():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 7


def test_route_log_without_count_fails():
    text = (CASES / "flow_route.log").read_text().replace("Number of violations", "violations")
    with pytest.raises(FlowError):
        flow.route_violations(text)


def test_missing_route_log_fails(tmp_path):
    (tmp_path / "6_report.json").write_text((CASES / "flow_metrics.json").read_text())
    with pytest.raises(FlowError):
        flow.read_reports(tmp_path)


# final metrics

def test_metrics_known_answer():
    values = flow.design_metrics((CASES / "flow_metrics.json").read_text())
    assert values["cell_count"] == 3349
    assert values["area_um2"] == pytest.approx(399.259)
    assert values["core_area_um2"] == pytest.approx(901.438)


def test_truncated_metrics_fail():
    text = (CASES / "flow_metrics.json").read_text()
    with pytest.raises(FlowError):
        flow.design_metrics(text[: len(text) // 2])


def test_metrics_without_core_area_fail():
    text = (CASES / "flow_metrics.json").read_text().replace("core__area", "core_size")
    with pytest.raises(FlowError):
        flow.design_metrics(text)


# slack

def test_slack_known_answer():
    values = flow.corner_slacks((CASES / "flow_sta_fast.txt").read_text())
    assert values["setup_slack_ns"] == pytest.approx(0.020884)
    assert values["hold_slack_ns"] == pytest.approx(-0.00512)


def test_worst_slack_either_order():
    slow = {"setup_slack_ns": -0.030, "hold_slack_ns": 0.040}
    fast = {"setup_slack_ns": 0.150, "hold_slack_ns": 0.012}
    for pair in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slacks(pair) == {"setup_slack_ns": -0.030, "hold_slack_ns": 0.012}


def test_missing_hold_line_fails():
    text = (CASES / "flow_sta_fast.txt").read_text().replace("hold_slack_ns", "hold_slack")
    with pytest.raises(FlowError):
        flow.corner_slacks(text)


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks("setup_slack_ns = 1e+39\nhold_slack_ns = 0.01\n")


def test_openroad_error_fails():
    text = (CASES / "flow_sta_fast.txt").read_text() + "[ERROR STA-0164] cannot read spef\n"
    with pytest.raises(FlowError):
        flow.corner_slacks(text)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks({})

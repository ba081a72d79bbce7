# Flow report parsing tests

from pathlib import Path

import pytest

from hydrotrim import flow_reports
from hydrotrim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases/flow"


def test_timing_summary_of_a_real_session():
    summary = flow_reports.timing_summary((CASES / "timing_slow.log").read_text())
    assert summary == {"setup_slack_ns": pytest.approx(0.733), "hold_slack_ns": pytest.approx(0.935),
                       "unconstrained_endpoints": 0}


def test_timing_summary_keeps_sign_and_count():
    text = "summary setup_slack_ns -0.250\nsummary hold_slack_ns 1.5\nsummary unconstrained_endpoints 30\n"
    summary = flow_reports.timing_summary(text)
    assert summary["setup_slack_ns"] == pytest.approx(-0.25)
    assert summary["hold_slack_ns"] == pytest.approx(1.5)
    assert summary["unconstrained_endpoints"] == 30


@pytest.mark.parametrize("text", [
    "",
    "summary setup_slack_ns 0.3\nsummary hold_slack_ns 0.3\n",
    "summary setup_slack_ns 0.3\nsummary hold_slack_ns INF\nsummary unconstrained_endpoints 0\n",
    "summary setup_slack_ns 0.3\nsummary hold_slack_ns 0.3\nsummary unconstrained_endpoints 0.5\n",
    "summary setup_slack_ns 1e+30\nsummary hold_slack_ns 0.3\nsummary unconstrained_endpoints 0\n",
    "summary setup_slack_ns 0.3\nsummary setup_slack_ns 0.4\nsummary hold_slack_ns 0.3\nsummary unconstrained_endpoints 0\n",
    "summary setup_slack 0.3\nsummary hold_slack_ns 0.3\nsummary unconstrained_endpoints 0\n",
])
def test_timing_summary_refuses_missing_or_garbled_lines(text):
    with pytest.raises(MeasurementError):
        flow_reports.timing_summary(text)


def test_worst_timing_in_both_orders():
    slow = {"setup_slack_ns": 0.733, "hold_slack_ns": 0.935, "unconstrained_endpoints": 0}
    fast = {"setup_slack_ns": 0.306, "hold_slack_ns": 1.2, "unconstrained_endpoints": 2}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow_reports.worst_timing(corners)
        assert worst == {"setup_slack_ns": 0.306, "hold_slack_ns": 0.935, "unconstrained_endpoints": 2}
    with pytest.raises(MeasurementError):
        flow_reports.worst_timing({})


def test_route_violations_of_a_real_run():
    metrics = (CASES / "route_metrics.json").read_text()
    log = (CASES / "route.log").read_text()
    assert flow_reports.route_violations(metrics, log) == 0


def test_route_violations_reads_the_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
    assert flow_reports.route_violations('{"detailedroute__route__drc_errors": 7}', log) == 7


@pytest.mark.parametrize("metrics, log", [
    ("", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__wirelength": 2132}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": "none"}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": 0}', ""),
    ('{"detailedroute__route__drc_errors": 0}', "[INFO DRT-0199]   Number of violations = 3.\n"),
])
def test_route_violations_refuses_missing_or_disagreeing_reports(metrics, log):
    with pytest.raises(MeasurementError):
        flow_reports.route_violations(metrics, log)

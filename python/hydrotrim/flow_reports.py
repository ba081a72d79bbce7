# OpenROAD flow reports

import json
import math
import re

from hydrotrim.measure import MeasurementError

TIMING_FIGURES = {"setup_slack_ns": float, "hold_slack_ns": float, "unconstrained_endpoints": int}


def timing_summary(text, source="timing log"):
    """Figures from the summary lines that flow/timing.tcl prints at the end of its session."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("summary "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in TIMING_FIGURES:
            raise MeasurementError(f"{source}: unexpected summary line: {line.strip()[:80]}")
        name, value = fields[1], fields[2]
        if name in found:
            raise MeasurementError(f"{source}: {name} is reported twice")
        try:
            found[name] = TIMING_FIGURES[name](value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} is not a number: {value}") from None
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    if found["unconstrained_endpoints"] < 0:
        raise MeasurementError(f"{source}: negative endpoint count")

    # OpenSTA reports a huge slack when no path is timed at all
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise MeasurementError(f"{source}: {name} of {found[name]} means that no path was timed")
    return found


def worst_timing(corners):
    """The least slacks and the most unconstrained endpoints over {corner: summary}."""
    if not corners:
        raise MeasurementError("no timing corner")
    return {
        "setup_slack_ns": min(summary["setup_slack_ns"] for summary in corners.values()),
        "hold_slack_ns": min(summary["hold_slack_ns"] for summary in corners.values()),
        "unconstrained_endpoints": max(summary["unconstrained_endpoints"] for summary in corners.values()),
    }


def route_violations(metrics_text, log_text, source="detailed route"):
    """Violations left by the detailed router; its metrics and its log must agree."""
    try:
        metrics = json.loads(metrics_text)
        from_metrics = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{source}: no drc_errors in the route metrics") from None
    if not isinstance(from_metrics, int) or isinstance(from_metrics, bool) or from_metrics < 0:
        raise MeasurementError(f"{source}: drc_errors is not a count: {from_metrics!r}")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise MeasurementError(f"{source}: the route log prints no violation count")
    if int(counts[-1]) != from_metrics:
        raise MeasurementError(f"{source}: the log ends with {counts[-1]} violations, the metrics say {from_metrics}")
    return from_metrics

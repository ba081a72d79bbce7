#!/usr/bin/env python3
# Conversion logic through the stock OpenROAD flow

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hydrotrim import converter, flow_reports  # noqa: E402
from hydrotrim.measure import MeasurementError  # noqa: E402

CORNERS = ("slow", "fast")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"missing report {path}: {error}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"

    # run the flow and both timing sessions
    result = subprocess.run([str(ROOT / "flow/flow.sh"), str(work)], cwd=ROOT)
    if result.returncode:
        raise MeasurementError(f"flow/flow.sh exited with {result.returncode}")

    # read every corner's timing
    corners = {}
    for corner in CORNERS:
        corners[corner] = flow_reports.timing_summary(read(work / f"timing-{corner}.log"), f"timing at {corner}")
        for name, value in corners[corner].items():
            print(f"{name} at {corner}: {value}")
    worst = flow_reports.worst_timing(corners)

    # read the router's count
    logs = work / "logs/sky130hd/ht_sar_logic/base"
    violations = flow_reports.route_violations(read(logs / "5_2_route.json"), read(logs / "5_2_route.log"))

    print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
    print(f"unconstrained_endpoints = {worst['unconstrained_endpoints']}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    converter.main_guard(main)

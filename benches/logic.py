#!/usr/bin/env python3
# Conversion logic bench and reset test in Icarus

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hydrotrim import converter, figures  # noqa: E402
from hydrotrim.measure import MeasurementError  # noqa: E402

SOURCES = ["rtl/ht_sar_logic.sv", "model/ht_analog_model.sv", "model/ht_converter_model.sv"]
PARAMS = "tests/cases/logic_model_params.txt"
BENCHES = {"logic_tb": "errors", "logic_reset_tb": "unknown_outputs"}


def run(command, source):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stdout.write(result.stderr)
    if result.returncode:
        raise MeasurementError(f"{source} exited with {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic-bench"))
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    for bench, figure in BENCHES.items():
        # compile and run one bench
        image = work / f"{bench}.vvp"
        print(f"logic: {bench}", flush=True)
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", bench, *SOURCES, f"benches/{bench}.sv"],
            f"iverilog of {bench}")
        output = run(["vvp", "-n", str(image), f"+model_params={PARAMS}"], f"vvp of {bench}")
        results[figure] = figures.count(output, figure, bench)

    for figure, value in results.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    converter.main_guard(main)

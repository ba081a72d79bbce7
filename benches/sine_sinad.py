#!/usr/bin/env python3
# Whole sine record on transistors and in the model, with the SINAD of each

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim.measure import MeasurementError  # noqa: E402
from hydrotrim.spectrum import fitted_sinad  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 64
CYCLES = 31
DECKS = 4
CORNER = re.compile(r"^sine at (\S+):", re.MULTILINE)
ROW = re.compile(r"^\s*(\d+)\s+(-?\d+\.\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)
CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)


def finished_logs(folder):
    # command logs of the runs that printed their CPU time, which main_guard prints last
    logs = {}
    for path in sorted((folder / "spec/sine").glob("*/command.log")):
        text = path.read_text(errors="replace")
        if CPU.search(text):
            logs[path] = text
    return logs


def run_sweep(folder, corners, jobs):
    # Start the decks through signoff and report each one as it ends.
    command = ["signoff", "sim", "signoff/hydrotrim.toml", "sine", "--corner", corners, "-j", str(jobs),
               "--at", "sine_deck=" + ",".join(str(deck) for deck in range(DECKS)), "--out", str(folder)]
    print(" ".join(command), flush=True)
    log = open(folder.with_suffix(".log"), "w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    started, reported = time.time(), set()
    while True:
        done = process.poll() is not None
        if (folder / "spec/sine").is_dir():
            for path, text in finished_logs(folder).items():
                if path not in reported:
                    reported.add(path)
                    print(f"{(time.time() - started) / 60:6.1f} min: {path.parent.name} ended, "
                          f"{float(CPU.search(text).group(1)):.0f} CPU s", flush=True)
        if done:
            break
        time.sleep(20)
    log.close()
    return process.returncode


def collect(folder):
    # Gather every sample's transistor and model code by corner.
    records = {}
    for path, text in finished_logs(folder).items():
        corner = CORNER.search(text)
        if not corner:
            raise MeasurementError(f"{path} names no corner")
        record = records.setdefault(corner.group(1), {"rows": {}, "cpu": 0.0})
        record["cpu"] += float(CPU.search(text).group(1))
        for match in ROW.finditer(text):
            index = int(match.group(1))
            record["rows"][index] = (float(match.group(2)), int(match.group(3)), int(match.group(4)),
                                     int(match.group(5)))
    if not records:
        raise MeasurementError(f"no finished sine run in {folder}")
    for corner, record in records.items():
        missing = sorted(set(range(SAMPLES)) - set(record["rows"]))
        if missing:
            raise MeasurementError(f"{corner}: no code for samples {missing}")
    return records


def report(records):
    for corner, record in sorted(records.items()):
        rows = [record["rows"][index] for index in range(SAMPLES)]
        print(f"== {corner}")
        print(f"{'sample':>6} {'input V':>9} {'ideal':>5} {'code':>5} {'model':>5}")
        for index, (level, ideal, code, model) in enumerate(rows):
            print(f"{index:6d} {level:9.5f} {ideal:5d} {code:5d} {model:5d}")
        transistors, _ = fitted_sinad([row[2] for row in rows], CYCLES)
        model, _ = fitted_sinad([row[3] for row in rows], CYCLES)
        print(f"{corner}: transistor SINAD {transistors:.2f} dB, model SINAD {model:.2f} dB, largest code "
              f"difference {max(abs(row[2] - row[3]) for row in rows)} LSB, {record['cpu']:.0f} CPU s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sine-sinad")
    parser.add_argument("--corner", default="tt_1v80_27,ss_1v71_m40")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="read a finished sweep again")
    arguments = parser.parse_args()
    folder = (ROOT / arguments.out).resolve()
    status = 0
    if not arguments.report_only:
        status = run_sweep(folder, arguments.corner, arguments.jobs)
    try:
        report(collect(folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())

# Plot helpers

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hydrotrim.measure import MeasurementError  # noqa: E402

WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
LIMIT_BYTES = 100_000


class PlotError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def spec_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{run} holds no {bench} bench (no folder {folder})")
    return folder


def run_name(run):
    # give the run folder relative to its checkout
    folder = Path(run).resolve()
    try:
        top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return str(folder)
    return str(folder.relative_to(top))


def commit_of(run):
    # name the commit of the checkout that holds the run, and say so when its tree was changed
    folder = Path(run).resolve()
    try:
        head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"{run} is not inside a git checkout, so its commit is unknown; give --commit") from None
    return head + (" with local changes" if changes else "")


def netlist_of(case_folder):
    # read which blocks the bench simulated as extracted layout from its cells.spice
    path = Path(case_folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise PlotError(f"no {path}, so the netlist of the run is unknown") from None
    schematic, extracted = [], []
    for line in lines[1:]:
        match = re.fullmatch(r"\* (ht_\w+)(, extracted.*)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not schematic and not extracted:
        raise PlotError(f"{path} names no block")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"schematic blocks, extracted {', '.join(extracted)}"


def limits():
    with open(ROOT / "signoff" / "hydrotrim.limits.toml", "rb") as handle:
        return {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}


def figure():
    return plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)


def save(fig, target):
    target = Path(target)
    fig.savefig(target, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(target)
    if size > LIMIT_BYTES:
        raise PlotError(f"{target} is {size} bytes, more than {LIMIT_BYTES}")
    print(f"wrote {target} ({size} bytes)")


def main(body):
    try:
        body()
    except (PlotError, MeasurementError, OSError) as error:
        fail(str(error))

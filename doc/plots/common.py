# Plot helpers

import io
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
from PIL import Image, PngImagePlugin  # noqa: E402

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
        status = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), "status", "--porcelain",
                                 "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"{run} is not inside a git checkout, so its commit is unknown; give --commit") from None

    # leave out the pictures that these scripts rewrite
    changes = [line for line in status.splitlines() if line.strip() and not line.endswith(".png")]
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
    # keep the picture small with a 64-colour palette
    target = Path(target)
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"{Path(sys.argv[0]).resolve().relative_to(ROOT)}, generated")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True, pnginfo=info)
    size = os.path.getsize(target)
    if size > LIMIT_BYTES:
        raise PlotError(f"{target} is {size} bytes, more than {LIMIT_BYTES}")
    print(f"wrote {target} ({size} bytes)")


def main(body):
    try:
        body()
    except (PlotError, MeasurementError, OSError) as error:
        fail(str(error))


def model_case(run, corner, sample):
    folder = spec_folder(run, "model_fft")
    case = folder / (f"{corner}_sample_{sample}" if sample else corner)
    if not case.is_dir():
        raise PlotError(f"no model_fft case {case}")
    return case


def model_caption(run, corner, sample, commit, label):
    source = label or f"model_fft bench at {corner}" + (f", seed {sample}" if sample else "") + ", model"
    return f"{source}\nrun {run_name(run)}, commit {commit}"


def model_arguments(description, target):
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="signoff run folder (holding spec/model_fft)")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--sample", type=int, default=1, help="mismatch seed, 0 for a run without seeds")
    parser.add_argument("--target", default=str(ROOT / "doc" / target))
    parser.add_argument("--commit", help="commit of the run, if its folder is not in a checkout")
    parser.add_argument("--label", help="source line of the title, in place of the bench, corner and netlist")
    return parser

# Trim offset plot

import argparse
import re
from pathlib import Path

import numpy as np

import common


def read_log(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("offset_before_mv", "offset_after_mv"):
        if name not in figures:
            raise common.PlotError(f"{path} has no {name}")
    return figures


def plot(run, target, commit):
    spec = common.limits()["trim_offset"]
    corners, samples, limit = spec["corners"], spec["samples"], spec["max"]
    folder = common.spec_folder(run, "trim")

    # read every seed at every corner
    before, after, netlists = {}, {}, set()
    for corner in corners:
        before[corner], after[corner] = [], []
        for sample in range(1, samples + 1):
            case = folder / f"{corner}_sample_{sample}"
            log = case / "command.log"
            if not log.is_file():
                raise common.PlotError(f"no {log}")
            figures = read_log(log)
            before[corner].append(figures["offset_before_mv"])
            after[corner].append(figures["offset_after_mv"])
            netlists.add(common.netlist_of(case))
        print(f"{corner}: {samples} seeds, largest |offset| after trim {max(map(abs, after[corner])):.3f} mV")
    if len(netlists) != 1:
        raise common.PlotError(f"the seeds ran on different netlists: {sorted(netlists)}")

    # draw before and after side by side per corner
    fig, axes = common.figure()
    spread = np.linspace(-0.12, 0.12, samples)
    for index, corner in enumerate(corners):
        axes.scatter(index - 0.2 + spread, before[corner], s=12, color="tab:gray",
                     label="before trim (code 16)" if index == 0 else None)
        axes.scatter(index + 0.2 + spread, after[corner], s=12, color="tab:blue",
                     label="|offset| after trim" if index == 0 else None)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} mV")
    axes.axhline(-limit, color="tab:red", linestyle="--", linewidth=1)
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("comparator offset (mV)")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    axes.set_title(f"Comparator offset, {samples} mismatch seeds per corner\n"
                   f"trim bench, {netlists.pop()}\nrun {common.run_name(run)}, commit {commit}", fontsize=9)
    fig.tight_layout()
    common.save(fig, target)


def main():
    parser = argparse.ArgumentParser(description="Plot the trim offset of every seed before and after trim.")
    parser.add_argument("run", help="signoff run folder (holding spec/trim)")
    parser.add_argument("--target", default=str(common.ROOT / "doc" / "ht_trim_offset.png"))
    parser.add_argument("--commit", help="commit of the run, if its folder is not in a checkout")
    arguments = parser.parse_args()
    common.main(lambda: plot(arguments.run, Path(arguments.target), arguments.commit or common.commit_of(arguments.run)))


if __name__ == "__main__":
    main()

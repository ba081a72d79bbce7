#!/usr/bin/env python3
# CPU time of each bench in a signoff run

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")


def collect(folder):
    # Add up the cpu_s lines that each command bench prints, by bench and corner.
    table = defaultdict(float)
    runs = defaultdict(int)
    quiet = set()
    for run in sorted(Path(folder).glob("spec/*/*")):
        if not run.is_dir():
            continue
        bench, corner = run.parent.name, SAMPLE.sub("", run.name)
        log = run / "command.log"
        found = CPU.findall(log.read_text(errors="replace")) if log.is_file() else []
        if found:
            table[bench, corner] += float(found[-1])
            runs[bench, corner] += 1
        else:
            quiet.add(bench)
    return table, runs, quiet


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hydrotrim"
    table, runs, quiet = collect(folder)
    if not table:
        print(f"cpu_table: no cpu_s lines under {folder}/spec")
        return
    print(f"{'bench':<14} {'corner':<14} {'runs':>5} {'CPU min':>8}")
    for (bench, corner), seconds in sorted(table.items()):
        print(f"{bench:<14} {corner:<14} {runs[bench, corner]:>5} {seconds / 60:>8.1f}")
    print(f"{'printed':<14} {'':<14} {sum(runs.values()):>5} {sum(table.values()) / 60:>8.1f}")

    # Name the benches with no cpu_s line: plain decks, and command benches that did not finish
    silent = sorted(quiet - {bench for bench, _ in table})
    if silent:
        print("no cpu_s printed (plain decks, or a command that did not finish): " + ", ".join(silent))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Two-conversion timing run

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import converter, measure  # noqa: E402

LEVELS = [0.5, -0.5]


def main():
    corner = converter.Corner()
    stop = converter.sample_time(len(LEVELS))
    deck = converter.converter_deck(corner, "hydrotrim two conversions", LEVELS, stop, output="cputime.txt")
    converter.run_decks(corner.folder, {"cputime": deck})
    table = measure.read_table(corner.folder / "cputime.txt", converter.vector_names())
    code = measure.read_code(table, stop - 20e-9, corner.vdd)
    print(f"second conversion: input {LEVELS[1]:+.3f} V, code {code}, ideal {measure.ideal_code(LEVELS[1], corner.vref)}")


if __name__ == "__main__":
    converter.main_guard(main)

#!/usr/bin/env python3
# Code 513 tolerance case

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import converter, measure  # noqa: E402

CODE = 513


def main():
    corner = converter.Corner()
    level = measure.code_centre(CODE, corner.vref)
    levels = [level, level]
    stop = converter.sample_time(len(levels))
    deck = converter.converter_deck(corner, "hydrotrim repeated code 513", levels, stop, output="tolerance.txt")
    converter.run_decks(corner.folder, {"tolerance": deck})

    # Read both conversions against the ideal code
    table = measure.read_table(corner.folder / "tolerance.txt", converter.vector_names())
    errors = []
    for index in (0, 1):
        code = measure.read_code(table, converter.sample_time(index + 1) - 20e-9, corner.vdd)
        errors.append(code - CODE)
        print(f"conversion {index}: input {level * 1e3:+.4f} mV, code {code}, ideal {CODE}")
    print(f"error_lsb = {max(abs(error) for error in errors)}")


if __name__ == "__main__":
    converter.main_guard(main)

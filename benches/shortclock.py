#!/usr/bin/env python3
# One short clock period

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import converter, measure  # noqa: E402

LEVELS = [0.3, -0.45, 0.75]


def early_fall():
    # Place the early edge 100 ns into the conversion unless the sweep sets early_fall_ns.
    text = os.environ.get("SIGNOFF_EARLY_FALL_NS", "100")
    try:
        delay = float(text) * 1e-9
    except ValueError:
        raise measure.MeasurementError(f"early_fall_ns is not a number: {text}") from None
    if not 2e-9 <= delay < converter.PERIOD / 2:
        raise measure.MeasurementError(f"early_fall_ns {text} lies outside 2 to 500 ns")
    return delay


def clock_source(corner, extra_fall):
    # Add one early falling edge after the second sampling edge, while that conversion runs.
    points = [(0.0, 0.0)]
    for index in range(len(LEVELS)):
        rise = converter.sample_time(index) - converter.PERIOD / 2
        fall = converter.sample_time(index)
        points += [(rise, 0.0), (rise + 1e-9, corner.vdd), (fall, corner.vdd), (fall + 1e-9, 0.0)]
        if index == 1:
            points += [(fall + extra_fall / 2, 0.0), (fall + extra_fall / 2 + 1e-9, corner.vdd),
                       (fall + extra_fall, corner.vdd), (fall + extra_fall + 1e-9, 0.0)]
    text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
    return f"vclk clk_source 0 pwl({text})"


def main():
    corner = converter.Corner()
    extra_fall = early_fall()
    print(f"early clk falling edge {extra_fall * 1e9:.1f} ns after the second sampling edge")
    stop = converter.sample_time(len(LEVELS))
    deck = converter.converter_deck(corner, "hydrotrim short clock period", LEVELS, stop,
                                    clock=clock_source(corner, extra_fall), output="shortclock.txt")
    converter.run_decks(corner.folder, {"shortclock": deck})

    # Read both conversions after the short period and count eoc edges
    table = measure.read_table(corner.folder / "shortclock.txt", converter.vector_names())
    errors = []
    for index in (1, 2):
        code = measure.read_code(table, converter.sample_time(index + 1) - 20e-9, corner.vdd)
        ideal = measure.ideal_code(LEVELS[index], corner.vref)
        errors.append(code - ideal)
        print(f"conversion {index}: input {LEVELS[index]:+.3f} V, code {code}, ideal {ideal}")
    eoc_rises = measure.crossings(table["time"], table["eoc"], corner.vdd / 2)
    late = eoc_rises[eoc_rises > converter.sample_time(1)]
    print(f"eoc_edges = {len(late)}")

    # Track phase before each of the two later sampling edges
    track_rises = measure.crossings(table["time"], table["track"], corner.vdd / 2)
    phases = []
    for index in (2, 3):
        edge = converter.sample_time(index)
        earlier = track_rises[track_rises < edge]
        if not len(earlier) or edge > table["time"][-1]:
            continue
        phases.append(edge - earlier[-1])
    if not phases:
        raise measure.MeasurementError("no track phase before the sampling edges after the short period")
    print(f"track_ns = {min(phases) * 1e9:.2f}")
    print(f"error_lsb = {max(abs(error) for error in errors)}")
    print(f"register_upsets = {converter.count_upsets(table, corner.vdd, 'shortclock')}")


if __name__ == "__main__":
    converter.main_guard(main)

#!/usr/bin/env python3
# Start-up from a supply ramp

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from hydrotrim import converter, measure  # noqa: E402

RAMP = 1e-6
RELEASE = 1.5e-6
CLOCK_RISE = 2.3e-6
LEVELS = [0.9, -0.9, 0.9]


def main():
    corner = converter.Corner()
    stop = converter.sample_time(len(LEVELS), CLOCK_RISE)

    # Ramp vdd and vref from zero with every node at zero, then release reset.
    supply = f"vvdd vdd 0 pwl(0 0 {RAMP:.12g} {corner.vdd})"
    reset = (f"vrst rst_source 0 pwl(0 0 {RELEASE:.12g} 0 {RELEASE + 1e-9:.12g} {corner.vdd})")
    deck = converter.converter_deck(
        corner, "hydrotrim start-up", LEVELS, stop, supply=supply, reset=reset,
        output="startup.txt", start_uic=True, clock_rise=CLOCK_RISE)
    # Drive vref through 1 ohm so that its 100 nF settles to 0.05 % before the first sample. Through
    # the adc bench's 10 ohm it would still be 16 % low at the first sampling edge.
    deck = deck.replace(f"vvref vref_source 0 {corner.vref}",
                        f"vvref vref_source 0 pwl(0 0 {RAMP:.12g} {corner.vref})")
    deck = deck.replace("rvref vref_source vref 10\n", "rvref vref_source vref 1\n")
    if "rvref vref_source vref 1\n" not in deck:
        raise measure.MeasurementError("the reference source of the converter deck has changed")
    converter.run_decks(corner.folder, {"startup": deck})

    # Count conversions more than 2 LSB from the ideal code
    table = measure.read_table(corner.folder / "startup.txt", converter.vector_names())
    bad = 0
    for index, level in enumerate(LEVELS):
        read_at = converter.sample_time(index + 1, CLOCK_RISE) - 20e-9
        ideal = measure.ideal_code(level, corner.vref)
        try:
            code = measure.read_code(table, read_at, corner.vdd)
        except measure.MeasurementError as error:
            print(f"conversion {index + 1}: {error}")
            bad += 1
            continue
        verdict = "bad" if abs(code - ideal) > 2 else "good"
        print(f"conversion {index + 1}: input {level:+.3f} V, code {code}, ideal {ideal}, {verdict}")
        bad += verdict == "bad"
    print(f"bad_conversions = {bad}")
    print(f"register_upsets = {converter.count_upsets(table, corner.vdd, 'startup')}")

    # Tracking must not start before the first clk rising edge
    time, track = table["time"], table["track"] > corner.vdd / 2
    early = (time < CLOCK_RISE) & track
    step = np.diff(time, append=time[-1])
    print(f"early_track_ns = {float((step * early).sum()) * 1e9:.2f}")


if __name__ == "__main__":
    converter.main_guard(main)

#!/usr/bin/env python3
# Whole converter against the model on a fast sine

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import blocks, converter, measure, model  # noqa: E402

# coherent sine of 31 cycles in 64 samples at 1 MS/s, 484.375 kHz
SAMPLES = 64
CYCLES = 31
AMPLITUDE = 1.18
FREQUENCY = CYCLES / (SAMPLES * converter.PERIOD)

# Samples 0 and 32 sit on the rising and falling zero crossings, and 1 and 33 follow them. Sample 63
# is the settling conversion, on the same stretch of the sine as sample 0.
CROSSINGS = [63, 0, 1, 32, 33]
DECK_SAMPLES = 16

# The model's clk falls at once on the sampling edge; the bench's clk source takes 1 ns, so the sine's
# phase is counted from the middle of that edge.
CLOCK_MIDDLE = 0.5e-9

# Jump the input between stretches of the sine this long before the next sampling edge. The switches
# then track the jump like the full-scale step of the switch bench, rather than couple it into the
# held plates during a conversion.
JUMP_LEAD = 300e-9
READ_LEAD = 20e-9
LAST_READ = 600e-9


def chosen_samples():
    # Take the zero crossings, or one deck of 16 consecutive samples when sine_deck is set.
    text = os.environ.get("SIGNOFF_SINE_DECK", "").strip()
    if not text:
        return CROSSINGS
    # signoff passes a swept value as a real number (1.0)
    try:
        deck = float(text)
    except ValueError:
        deck = -1.0
    if deck not in range(SAMPLES // DECK_SAMPLES):
        raise measure.MeasurementError(f"sine_deck must be 0 to {SAMPLES // DECK_SAMPLES - 1}, got {text!r}")
    first = int(deck) * DECK_SAMPLES
    return [(first - 1) % SAMPLES] + list(range(first, first + DECK_SAMPLES))


def level(index):
    return AMPLITUDE * math.sin(2 * math.pi * CYCLES * index / SAMPLES)


def shift_points(samples):
    # Time added to the deck's clock so that edge j meets sample samples[j] of the sine. Each jump is
    # taken modulo the sine's period and made over 1 ns.
    period = 1 / FREQUENCY
    shift = samples[0] * converter.PERIOD % period
    points = [(0.0, shift)]
    jumps = []
    for edge, index in enumerate(samples[1:], start=1):
        wanted = (index - edge) * converter.PERIOD
        step = (wanted - shift + period / 2) % period - period / 2
        if abs(step) > 1e-15:
            when = converter.sample_time(edge) + CLOCK_MIDDLE - JUMP_LEAD
            points += [(when, shift), (when + 1e-9, shift + step)]
            jumps.append(when)
            shift += step
    points.append((1.0, shift))
    return points, jumps


def sine_sources(corner, samples):
    points, jumps = shift_points(samples)
    shift = ", ".join(f"{time:.12g}, {value:.12g}" for time, value in points)
    start = converter.sample_time(0) + CLOCK_MIDDLE
    phase = f"2*pi*{FREQUENCY:.12g}*(time - {start:.12g} + pwl(time, {shift}))"
    return (f"bin_p vin_p_source 0 v = {corner.vcm} + {AMPLITUDE / 2} * sin({phase})\n"
            f"bin_n vin_n_source 0 v = {corner.vcm} - {AMPLITUDE / 2} * sin({phase})\n"
            "rin_p vin_p_source vinp 100\n"
            "rin_n vin_n_source vinn 100\n"), jumps


def read_codes(corner, table, samples, jumps):
    # Read each code just before the next sampling edge, after its eoc.
    time = table["time"]
    half = corner.vdd / 2
    eoc_rises = measure.crossings(time, table["eoc"], half)
    for when in jumps:
        if measure.value_at(time, table["track"], when) < half:
            raise measure.MeasurementError(f"the input jumped at {when * 1e9:.1f} ns while the plates were held")
    codes = []
    for edge in range(1, len(samples)):
        start = converter.sample_time(edge)
        read = (converter.sample_time(edge + 1) if edge + 1 < len(samples) else start + LAST_READ) - READ_LEAD
        if not ((eoc_rises > start) & (eoc_rises < read)).any():
            raise measure.MeasurementError(f"no eoc between the sampling edge at {start * 1e9:.0f} ns "
                                           f"and {read * 1e9:.0f} ns")
        codes.append(measure.read_code(table, read, corner.vdd))
    return codes


def main():
    corner = converter.Corner()
    samples = chosen_samples()
    print(f"sine at {corner.name}: {CYCLES} cycles in {SAMPLES} samples, {AMPLITUDE} V, samples "
          f"{samples[1:]} after settling on {samples[0]}", flush=True)

    # Convert the chosen samples on transistors
    inputs, jumps = sine_sources(corner, samples)
    stop = converter.sample_time(len(samples) - 1) + LAST_READ
    deck = converter.converter_deck(corner, "hydrotrim conversions of a fast sine", [0.0] * len(samples), stop,
                                    output="sine.txt", inputs=inputs)
    converter.run_decks(corner.folder, {"sine": deck})
    table = measure.read_table(corner.folder / "sine.txt", converter.vector_names())
    codes = read_codes(corner, table, samples, jumps)
    upsets = converter.count_upsets(table, corner.vdd, "sine")

    # Convert the whole record with the model, its figures from block runs at this corner and at the
    # converter's trim code
    figures, sources = blocks.block_figures(corner, blocks.corner_seed(), trim_code=16)
    parameters = corner.folder / "model_params.txt"
    blocks.write_figures(parameters, figures, sources, f"model figures at {corner.name}, trim code 16, "
                         "written by benches/sine.py")
    program = model.compile_model(corner.folder)
    record = model.sine_codes(corner.folder, program, parameters, samples=SAMPLES, cycles=CYCLES,
                              amplitude=AMPLITUDE)

    # Compare sample by sample
    print(f"{'sample':>6} {'input V':>9} {'ideal':>5} {'code':>5} {'model':>5}")
    differences = []
    for index, code in zip(samples[1:], codes):
        differences.append(abs(code - record[index]))
        print(f"{index:6d} {level(index):9.5f} {measure.ideal_code(level(index), corner.vref):5d} "
              f"{code:5d} {record[index]:5d}")
    print(f"register_upsets = {upsets}")
    print(f"model_sine_diff_lsb = {max(differences)}")


if __name__ == "__main__":
    converter.main_guard(main)

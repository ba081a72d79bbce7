#!/usr/bin/env python3
# Whole-converter DC conversions

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import blocks, converter, measure, model  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "tests/cases/dc_codes.txt"


def read_decks():
    decks = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            decks.append([int(field) for field in line.split()])
    if sum(len(deck) for deck in decks) != 32:
        raise measure.MeasurementError(f"{CASES} does not hold 32 codes")
    return decks


def analyse(corner, name, codes):
    # Read each code just before the next sampling edge.
    table = measure.read_table(corner.folder / f"{name}.txt", converter.vector_names())
    currents = converter.read_supply_currents(corner.folder / f"{name}.log")
    time = table["time"]
    rises = measure.crossings(time, table["clk_comp"], corner.vdd / 2)
    eoc_rises = measure.crossings(time, table["eoc"], corner.vdd / 2)
    changes = []
    for name in converter.DATA:
        for rising in (True, False):
            changes.extend(measure.crossings(time, table[name], corner.vdd / 2, rising))
    changes = sorted(changes)
    results = []
    for index, target in enumerate(codes, start=1):
        start, stop = converter.sample_time(index), converter.sample_time(index + 1)
        code = measure.read_code(table, stop - 20e-9, corner.vdd)
        cycles = int(((rises > start) & (rises < stop)).sum())

        # Time from the last data change to the eoc rising edge
        setup = None
        eoc = eoc_rises[(eoc_rises > start) & (eoc_rises < stop)]
        moved = [edge for edge in changes if start < edge and (not len(eoc) or edge <= eoc[0])]
        if len(eoc) and moved:
            setup = eoc[0] - moved[-1]
        results.append((target, code, cycles, setup))
    power = {
        "vdd": measure.supply_power(currents["vdd"], corner.vdd),
        "vref": measure.supply_power(currents["vref"], corner.vref),
    }
    upsets = converter.count_upsets(table, corner.vdd, name)
    return results, power, upsets


def main():
    corner = converter.Corner()
    decks = read_decks()
    texts = {}
    # Lead each deck with one settling conversion of its first code
    for number, codes in enumerate(decks):
        levels = [measure.code_centre(code, corner.vref) for code in [codes[0]] + codes]
        stop = converter.sample_time(len(codes) + 1)
        texts[f"adc{number}"] = converter.converter_deck(
            corner, f"hydrotrim dc conversions, deck {number}", levels, stop,
            output=f"adc{number}.txt",
            power_window=(converter.sample_time(1), stop))
    converter.run_decks(corner.folder, texts)

    # Collect codes, errors and power
    codes, ideals, cycles, setups, vdd_power, vref_power = [], [], [], [], [], []
    upsets = 0
    print(f"{'input V':>10} {'code':>5} {'ideal':>5} {'error':>5} {'cycles':>6}")
    for number, targets in enumerate(decks):
        results, power, deck_upsets = analyse(corner, f"adc{number}", targets)
        upsets += deck_upsets
        vdd_power.append(power["vdd"])
        vref_power.append(power["vref"])
        for target, code, count, setup in results:
            level = measure.code_centre(target, corner.vref)
            ideal = measure.ideal_code(level, corner.vref)
            codes.append(code)
            ideals.append(ideal)
            cycles.append(count)
            if setup is not None:
                setups.append(setup)
            print(f"{level:10.5f} {code:5d} {ideal:5d} {code - ideal:5d} {count:6d}")
    worst = measure.worst_code_error(codes, ideals)
    print(f"dc_error_lsb = {abs(worst)}")
    print(f"signed_worst_error_lsb = {worst}")
    print(f"vdd_power_uw = {sum(vdd_power) / len(vdd_power) * 1e6:.3f}")
    print(f"vref_power_uw = {sum(vref_power) / len(vref_power) * 1e6:.3f}")
    print(f"power_uw = {(sum(vdd_power) + sum(vref_power)) / len(vdd_power) * 1e6:.3f}")
    print(f"cycles_min = {min(cycles)}")
    print(f"cycles_max = {max(cycles)}")
    print(f"register_upsets = {upsets}")
    if setups:
        print(f"data_to_eoc_ns = {min(setups) * 1e9:.3f}")

    # Convert the same inputs with the model, its figures taken from block runs at this corner and
    # at the converter's trim code
    figures, sources = blocks.block_figures(corner, blocks.corner_seed(), trim_code=16)
    parameters = corner.folder / "model_params.txt"
    blocks.write_figures(parameters, figures, sources, f"model figures at {corner.name}, trim code 16, "
                         "written by benches/adc.py")
    program = model.compile_model(corner.folder)
    levels = [measure.code_centre(target, corner.vref) for targets in decks for target in targets]
    model_codes = model.dc_codes(corner.folder, program, parameters, levels)
    print(f"{'input V':>10} {'code':>5} {'model':>5}")
    for level, code, model_code in zip(levels, codes, model_codes):
        print(f"{level:10.5f} {code:5d} {model_code:5d}")
    print(f"model_code_diff_lsb = {max(abs(a - b) for a, b in zip(codes, model_codes))}")


if __name__ == "__main__":
    converter.main_guard(main)

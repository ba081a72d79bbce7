#!/usr/bin/env python3
# Whole-converter DC conversions

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import blocks, converter, measure, model  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "tests/cases/dc_codes.txt"


def read_codes():
    codes = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            codes += [int(field) for field in line.split()]
    if len(codes) != 32:
        raise measure.MeasurementError(f"{CASES} does not hold 32 codes")
    return codes


def read_split(environ=os.environ):
    # HT_ADC_DECK_CODES splits the codes into decks of that many, HT_ADC_JOBS runs that many at
    # once (make adc-typ). CI keeps one deck, which pays for one settling conversion only.
    try:
        size = int(environ.get("HT_ADC_DECK_CODES", "32"))
        jobs = int(environ.get("HT_ADC_JOBS", "1"))
    except ValueError as error:
        raise measure.MeasurementError(f"bad deck split: {error}") from None
    if size < 1 or jobs < 1:
        raise measure.MeasurementError(f"deck size {size} and jobs {jobs} must be at least 1")
    return size, jobs


def analyse(corner, name, codes):
    # Read each code just before the next sampling edge.
    table = measure.read_table(corner.folder / f"{name}.txt", converter.vector_names())
    currents = converter.read_supply_currents(corner.folder / f"{name}.log")
    time = table["time"]
    rises = measure.crossings(time, table["clk_comp"], corner.vdd / 2)
    eoc_rises = measure.crossings(time, table["eoc"], corner.vdd / 2)
    changes = measure.data_changes(table, corner.vdd)
    results = []
    for index, target in enumerate(codes, start=1):
        start, stop = converter.sample_time(index), converter.sample_time(index + 1)
        code = measure.read_code(table, stop - 20e-9, corner.vdd)
        cycles = int(((rises > start) & (rises < stop)).sum())

        # Time from the conversion's last data change to its eoc rising edge
        setup = measure.data_to_eoc(eoc_rises, changes, start, stop)
        results.append((target, code, cycles, setup))
    power = {
        "vdd": measure.supply_power(currents["vdd"], corner.vdd),
        "vref": measure.supply_power(currents["vref"], corner.vref),
    }
    upsets = converter.count_upsets(table, corner.vdd, name)
    return results, power, upsets


def row(corner, target, code, count):
    level = measure.code_centre(target, corner.vref)
    ideal = measure.ideal_code(level, corner.vref)
    return level, ideal, f"{level:10.5f} {code:5d} {ideal:5d} {code - ideal:5d} {count:6d}"


def main():
    corner = converter.Corner()
    inputs = read_codes()
    size, jobs = read_split()
    decks = [inputs[index:index + size] for index in range(0, len(inputs), size)]
    texts = {}
    # Lead each deck with one settling conversion of its first code
    for number, targets in enumerate(decks):
        levels = [measure.code_centre(code, corner.vref) for code in [targets[0]] + targets]
        stop = converter.sample_time(len(targets) + 1)
        texts[f"adc{number}"] = converter.converter_deck(
            corner, f"hydrotrim dc conversions, deck {number}", levels, stop,
            output=f"adc{number}.txt",
            power_window=(converter.sample_time(1), stop))

    # Report each deck's codes as it ends
    header = f"{'input V':>10} {'code':>5} {'ideal':>5} {'error':>5} {'cycles':>6}"
    analysed = {}

    def finished(name):
        number = int(name.removeprefix("adc"))
        analysed[number] = analyse(corner, name, decks[number])
        if len(decks) > 1:
            print(f"{name}, {len(analysed)} of {len(decks)} decks done", flush=True)
            print(header)
            for target, code, count, _ in analysed[number][0]:
                print(row(corner, target, code, count)[2], flush=True)

    converter.run_decks(corner.folder, texts, jobs=jobs, finished=finished)

    # Collect codes, errors and power
    codes, ideals, cycles, setups, vdd_power, vref_power = [], [], [], [], [], []
    upsets = 0
    print(header)
    for number in range(len(decks)):
        results, power, deck_upsets = analysed[number]
        upsets += deck_upsets
        vdd_power.append(power["vdd"])
        vref_power.append(power["vref"])
        for target, code, count, setup in results:
            level, ideal, line = row(corner, target, code, count)
            codes.append(code)
            ideals.append(ideal)
            cycles.append(count)
            if setup is not None:
                setups.append(setup)
            print(line)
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
    levels = [measure.code_centre(target, corner.vref) for target in inputs]
    model_codes = model.dc_codes(corner.folder, program, parameters, levels)
    print(f"{'input V':>10} {'code':>5} {'model':>5}")
    for level, code, model_code in zip(levels, codes, model_codes):
        print(f"{level:10.5f} {code:5d} {model_code:5d}")
    print(f"model_code_diff_lsb = {max(abs(a - b) for a, b in zip(codes, model_codes))}")


if __name__ == "__main__":
    converter.main_guard(main)

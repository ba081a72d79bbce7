#!/usr/bin/env python3
# Comparator trim steps and common-mode shift

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim.trim import MIDDLE, Threshold, TrimError, bisect_near, offset_table, step_figures  # noqa: E402
from trim import BRACKET, BISECTION_STEPS, start  # noqa: E402

# Each code after the middle one is bisected in a 4 mV window around the neighbour's prediction,
# starting from the 0.25 mV of it around the prediction, the middle code from 8 mV around zero and the
# common-mode points from 2 mV around the middle code's trip point. The grids stay those of the windows.
WINDOW = 0.002
WINDOW_STEPS = 8
NEAR_CELLS = 16
MIDDLE_CELLS = 512
COMMON_CELLS = 128
FIRST_STEP = 0.0012
COMMON_MODES = (0.55, 0.65)


def main():
    corner, temperature, vcm, session = start("trim_steps")
    print(f"trim steps at {corner}", flush=True)
    try:
        # Trip point of every code at the nominal common mode
        def trip(code, common=vcm):
            return Threshold(lambda differential: session.decide(code, differential, temperature, common))

        table = offset_table(trip, FIRST_STEP, WINDOW, WINDOW_STEPS, BRACKET, BISECTION_STEPS, cells=NEAR_CELLS,
                             middle_cells=MIDDLE_CELLS)
        for code, offset in enumerate(table):
            print(f"  code {code:2d}: offset {1e3 * offset:+.3f} mV", flush=True)
        figures = step_figures([1e3 * offset for offset in table])

        # Trip point at code 16 at either end of the common-mode range
        shifted = {}
        for common in COMMON_MODES:
            found, _ = bisect_near(trip(MIDDLE, common), table[MIDDLE], WINDOW, WINDOW_STEPS, BRACKET,
                                   BISECTION_STEPS, table[MIDDLE], COMMON_CELLS)
            shifted[common] = 1e3 * found
            print(f"  code {MIDDLE}, common mode {common:g} V: offset {shifted[common]:+.3f} mV", flush=True)
    except TrimError as error:
        print(f"error: {error}", flush=True)
        session.close()
        return 1
    if session.close() != 0:
        print("error: ngspice did not quit cleanly")
        return 1

    middle = 1e3 * table[MIDDLE]
    levels = [middle] + list(shifted.values())
    print(f"{session.runs} decisions simulated")
    print(f"offset_mv = {middle:.4f}")
    print(f"largest_step_mv = {figures['largest_step']:.4f}")
    print(f"largest_step_code = {figures['largest_from']}")
    print(f"middle_step_mv = {figures['middle_step']:.4f}")
    print(f"smallest_step_mv = {figures['smallest_step']:.4f}")
    print(f"reach_down_mv = {figures['reach_down']:.4f}")
    print(f"reach_up_mv = {figures['reach_up']:.4f}")
    print(f"reach_mv = {figures['reach']:.4f}")
    for common, level in shifted.items():
        print(f"offset_cm{round(1000 * common)}_mv = {level:.4f}")
    print(f"offset_cm_change_mv = {max(levels) - min(levels):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

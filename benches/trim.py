#!/usr/bin/env python3
# Comparator trim tester bench

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim.session import Session as SpiceSession  # noqa: E402
from hydrotrim.trim import (MIDDLE, TRIM_SOURCES, Threshold, TrimError, bisect_grid,  # noqa: E402
                            bisect_near, bisect_threshold, parse_value, search_from, trim)

BRACKET = 0.064
BISECTION_STEPS = 13
FIRST_STEPS = 9
WINDOW = 0.004
WINDOW_STEPS = 7
DRIFT_STEPS = 6

# Where to look first, in mV: a typical trim step, its spread over codes and corners, and the drift
# of a 27 C trim. Each only narrows the first bisection, and the answer stays on the same grid.
STEP_MV = 1.0
STEP_SPREAD_MV = 0.3
DRIFT_MV = 1.0

# A decision is complete about 14 ns into the run at ss_1v71_m40, and a slower one still leaves its sign.
# KLU with bypass=1 moved single trip points by up to 0.4 mV here, so both are left out.
TRAN = "tran 0.1n 20n"

CIRCUIT = """\
* inputs shorted on the top-plate capacitance
* The DAC at rest loads each input as its 15.4 pF top plate. The whole DAC cell in its place, with
* 354 driver transistors against the comparator's 74, made each decision about three times dearer.
vinp srcp vss dc {{vc + vd/2}}
vinn srcn vss dc {{vc - vd/2}}
rinp srcp inp 100
rinn srcn inn 100
cloadp inp vss 15.4p
cloadn inn vss 15.4p

* supply and clock
vsupply vdd vss dc {{vdd}}
vground vss 0 dc 0
vclock clksrc vss pulse(0 {{vdd}} 1n 1n 1n 60n 100n)
rclock clksrc clk_comp 50

* trim code
{trim}

xdut inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator
cop outp vss 10f
con outn vss 10f
crd ready vss 10f
"""


def write_deck(path, header, netlist, vcm):
    text = ["ht_comparator trim tester",
            f".include {header}",
            f".include {netlist}",
            ".param vd = 0",
            f".param vc = {vcm}",
            f".param code = {MIDDLE}",
            "",
            CIRCUIT.format(trim=TRIM_SOURCES),
            ".end",
            ""]
    path.write_text("\n".join(text))


class Session(SpiceSession):
    def __init__(self, deck, log):
        super().__init__(deck, log, ["v(xdut.xp)", "v(xdut.xn)"], TrimError)
        self.runs = 0

    def decide(self, code, differential, temperature, common=None):
        # Run one clocked decision; outp = 1 leaves xn above xp.
        text = self.command(([f"alterparam vc={common:.9g}"] if common is not None else []) + [
            f"alterparam code={code}",
            f"alterparam vd={differential:.9g}",
            "reset",
            f"option temp={temperature}",
            TRAN,
            "let last = length(time) - 1",
            "let sign = v(xdut.xn)[last] - v(xdut.xp)[last]",
            "print sign",
            "destroy all",
        ])
        self.runs += 1
        for line in text.splitlines():
            if line.lstrip().lower().startswith("error"):
                raise TrimError(f"ngspice: {line.strip()}")
        return parse_value(text, "sign") > 0


# Write the bench's deck in the run folder and start ngspice on it
def start(name):
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.6"))
    directory = Path(os.environ["SIGNOFF_DIR"])
    deck = directory / f"{name}.sp"
    write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vcm)
    return corner, temperature, vcm, Session(deck, directory / f"{name}.log")


def cells(width, cell):
    # Smallest power-of-two count of grid cells that spans a width
    count = 2
    while count * cell < width:
        count *= 2
    return count


def main():
    corner, temperature, _, session = start("trim")
    print(f"trim bench at {corner}, seed {os.environ.get('SIGNOFF_SEED', '-')}", flush=True)
    try:
        thresholds = {}

        def threshold(code, at):
            key = (code, float(at))
            if key not in thresholds:
                thresholds[key] = Threshold(lambda differential: session.decide(code, differential, at))
            return thresholds[key]

        def probes(at, steps=WINDOW_STEPS):
            def decide(code):
                msb = threshold(code, at)(0.0)
                print(f"  {at:g} C, code {code:2d}: msb {int(msb)}", flush=True)
                return msb

            # Bisect the offset before trim to 250 uV, the offset after trim to 62 uV, and the 27 C offset
            # and drift to 125 uV. The sigma of 20 seeds near 5 mV, the 1.5 mV left after trim and the
            # reported drift need no finer step.
            def trip(code, guess=None, near=None, margin=None):
                above = threshold(code, at)
                if guess is None and near is None:
                    offset = bisect_threshold(above, -BRACKET, BRACKET, FIRST_STEPS)
                elif guess is None:
                    offset = bisect_grid(above, -BRACKET, BRACKET, FIRST_STEPS, near / 1e3,
                                         cells(2 * margin / 1e3, 2 * BRACKET / (1 << FIRST_STEPS)))
                else:
                    start = {} if near is None else {
                        "near": near / 1e3, "cells": cells(2 * margin / 1e3, 2 * WINDOW / (1 << steps))}
                    offset, _ = bisect_near(above, guess / 1e3, WINDOW, steps, BRACKET, BISECTION_STEPS, **start)
                print(f"  {at:g} C, code {code:2d}: offset {1e3 * offset:+.3f} mV", flush=True)
                return 1e3 * offset
            return decide, trip

        # Trim at the corner temperature
        decide, trip = probes(temperature)
        result = trim(decide, trip, STEP_MV, STEP_SPREAD_MV)
        before, code, after = result["offset_before"], result["code"], result["offset_after"]

        # Trim at 27 C, then move the temperature with that code
        if temperature == 27:
            code_room, offset_room = code, after
        else:
            # The 27 C code is stepped to from the corner's code, and is the code that the search finds.
            decide_room, trip_room = probes(27, DRIFT_STEPS)
            code_room = search_from(decide_room, code)
            offset_room = trip_room(code_room, 0.0, -STEP_MV, STEP_MV)
        cold = probes(-40, DRIFT_STEPS)[1](code_room, offset_room, offset_room, DRIFT_MV)
        hot = probes(85, DRIFT_STEPS)[1](code_room, offset_room, offset_room, DRIFT_MV)
    except TrimError as error:
        print(f"error: {error}", flush=True)
        session.close()
        return 1
    if session.close() != 0:
        print("error: ngspice did not quit cleanly")
        return 1

    print(f"{session.runs} decisions simulated")
    print(f"offset_before_mv = {before:.4f}")
    print(f"offset_after_mv = {abs(after):.4f}")
    print(f"code = {code}")
    print(f"code_27c = {code_room}")
    print(f"drift_m40_mv = {cold - offset_room:.4f}")
    print(f"drift_85_mv = {hot - offset_room:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# DAC bit capacitor spread

import pathlib
import re
import sys

import numpy

RUNS = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hydrotrim.sim.dac_caps/spec/dac_caps")
HALF_UNIT_AREA_UM2 = (2.98 + 0.15) ** 2
MIM_MATCHING_PCT = 0.47
FIGURE = re.compile(r"^cap_([pn][rs])(\d)_ff = ([-+0-9.eE]+)", re.M)

# collect every sample's bit halves
values = {}
folders = sorted(RUNS.glob("*_sample_*"))
for folder in folders:
    for half, bit, value in FIGURE.findall((folder / "run.log").read_text()):
        values.setdefault((half, int(bit)), []).append(float(value))
print(f"read {len(folders)} samples from {RUNS}")
if not folders:
    sys.exit(1)

# compare each bit's relative sigma with the area law
print(f"{'bit':>3} {'units':>5} {'sigma_pct':>10} {'expected_pct':>12}")
for bit in range(8, -1, -1):
    units = 2 ** bit
    relative = [numpy.std(values[(half, bit)], ddof=1) / numpy.mean(values[(half, bit)])
                for half in ("pr", "ps", "nr", "ns")]
    expected = MIM_MATCHING_PCT / numpy.sqrt(HALF_UNIT_AREA_UM2 * units)
    print(f"{bit:>3} {units:>5} {100 * numpy.mean(relative):>10.4f} {expected:>12.4f}")

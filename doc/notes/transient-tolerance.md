# Whole-converter transient tolerance

## What failed

The first two-conversion runs (benches/cputime.py at tt_1v80_27, inputs +0.5 V and -0.5 V, ideal codes 725 and 298) gave a different answer for every step limit at ngspice's default reltol of 1e-3:

| Step limit | Codes | Comparator cycles | CPU time (s) |
|---|---|---|---|
| 0.2 ns | 725, 297 | 11, 11 | 309 |
| 0.5 ns | 725, 296 | 12, 11 | 180 |
| 1 ns | 724, 277 | 11, 8 | 118 |
| 2 ns | 647, 0 | 10, 7 | 81 |

At 1 ns and 2 ns the output register changed when track rose, and at 0.5 ns the register of the LSB's DAC bit set and cleared itself within 2.3 ns with no clock edge, so the conversion took a twelfth cycle.

## Cause

The top plates float for the whole conversion, so every current residue that Newton's method leaves at a time point is integrated into their charge and never removed. At reltol 1e-3 the residue allowed at each bottom-plate edge is a thousandth of the switching current, which adds up to about a millivolt (half an LSB) over a conversion. The same loose tolerance let the flip-flops of the logic glitch when their clock and data moved within one large step. The circuit was not at fault, and no timestep-dependent race was found.

## Fix

Every whole-converter deck now sets reltol=1e-4 and caps the step at 1 ns, so the simulator still takes long steps while the converter idles. The same two conversions at reltol 1e-4 gave these results:

| Step limit | Codes | Differential top-plate voltage before the last decision (mV) | CPU time (s) |
|---|---|---|---|
| 0.2 ns | 725, 298 | 0.664, -0.727 | 395 |
| 1 ns | 724, 298 | 0.663, -0.727 | 219 |
| 2 ns | 726, 298 | -4.023, -0.726 | 195 |

At 2 ns the comparator took the wrong side on the 1.7 mV residue of the ninth decision, so 2 ns is not enough. The 1 ns run tracks the 0.2 ns run within a few microvolts on the top plates, and its first code differs by one in the last decision, whose 0.66 mV residue lies within about 0.05 mV of the comparator's trip point at trim code 16. These figures come from the schematic. Keep reltol at 1e-4 and the step cap at 1 ns or below in any deck that holds the DAC and the comparator.

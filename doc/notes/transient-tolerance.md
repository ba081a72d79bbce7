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

A tighter reltol alone was not enough. At reltol 1e-4 and a 1 ns step cap, the adc bench at tt_1v80_27 still gave a worst error of 2 LSB, at code 513 (511 came out). The differential top-plate voltage at the first decision was 3.51 mV in both conversions of that deck, yet the latch went to outn in the second one, and in the first it started towards outn before it turned. A comparator-only deck with the DAC as its load, run with the same input after eleven decisions of +3 mV or of -3 mV, put the trip point between 0 and 0.6 mV after either history, so the comparator has no memory and the simulator was at fault again.

The first two conversions of that deck (a repeated code 513) were then run with these settings:

| Step limit | reltol | Codes (ideal 513) | Latch at the first decision | CPU time (s) |
|---|---|---|---|---|
| 1 ns | 1e-4 | 512, 511 | contested, then wrong | 208 |
| 0.2 ns | 1e-4 | 512, 513 | clean | 362 |
| 1 ns | 3e-5 | 513, 513 | clean | 239 |
| 1 ns | 1e-5 | 513, 513 | clean | 311 |
| 2 ns | 1e-5 | 513, 513 | clean | 270 |

Every whole-converter deck then set reltol=1e-5 and capped the step at 2 ns, so the simulator still takes long steps while the converter idles. These figures come from the schematic.

## KLU and bypass

The decks also set `.options klu bypass=1`, and bypass was later taken out of every deck that holds a latch or a flip-flop, because it cleared six SAR registers in mid-decision (design note on extra comparator cycles in one conversion at typical). Bypass skips the model evaluation of devices whose terminals did not move, which suits the logic's kit cells that idle for most of a conversion. `make tolerance-case` repeats the two conversions of code 513 above with these options, at reltol 1e-5 and a 2 ns step cap: both came out 513, in 168.7 CPU seconds against 270 without them (tolerance bench at tt_1v80_27, schematic).

## Looser setting on the extracted comparator

The decks now set reltol 2e-5 and trtol 20. The time-step error bound follows the product of the two, and on the extracted comparator the first conversion of code 513 went wrong at a product of 1.5e-3 and stayed right at 6e-4 and below. The setting of 4e-4 gave 513 and 513 in 126 CPU seconds against 214 at reltol 1e-5 (design note on CI CPU time on the extracted comparator, which holds the whole table). Keep the product at 4e-4 or below in any deck whose result hangs on a comparator decision of a few millivolts.

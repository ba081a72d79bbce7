# Trim reach at the slow corner

## What failed

The trim bench over 20 mismatch seeds met the 1.5 mV limit after trim at tt_1v80_27 (largest 1.26 mV), but at ss_1v71_m40 one seed ended at 4.20 mV. Its offset before trim was -16.96 mV, and the trim there reaches only 12.75 mV on either side of code 16. These figures come from the schematic comparator.

## Cause

Two budgets of the comparator are missed at once. The offset sigma over the 20 seeds is 7.1 mV at tt_1v80_27 and 6.8 mV at ss_1v71_m40, against a budget of 5 mV, so about one seed in twenty lies beyond 2.4 sigma. The trim step also falls from 1.27 mV at tt_1v80_27 to 0.86 mV at ss_1v71_m40, because the weight of the trim capacitors on the preamplifier outputs follows the preamplifier's integration gain, which is lowest when cold and slow.

## Fix

The trim step now spreads 1.35 times over the corners instead of 1.75 (see the design note on the comparator trim node), and the units are sized so that the smallest step, 0.97 mV at ss_1v71_m40, still gives a reach of 14.66 mV while the largest, 1.32 mV at ff_1v89_85, stays under 1.35 mV. The larger input pair brings the offset sigma over the 20 seeds to 5.08 mV at tt_1v80_27, 5.26 mV at ss_1v71_m40 and 4.99 mV at ff_1v89_85, and the largest offset before trim to 12.03 mV. The trim bench then left at most 1.14 mV at tt_1v80_27, 0.86 mV at ss_1v71_m40 and 1.30 mV at ff_1v89_85 after trim, so trim_offset is met on the schematic. The reach is still under 4 sigma, because the sigma can't reach 3.5 mV (see the design note on the comparator offset), so a seed beyond about 2.8 sigma would again end outside the reach.

## On the extracted layout

With driven plates and the unit sized on the extraction, the largest step at ff_1v89_85 is 1.31 mV and the reach at ss_1v71_m40 is 12.73 mV, so trim_reach is missed there (see the design note on the trim weight on the extracted comparator). The largest offset before trim over the 20 seeds at ss_1v71_m40 was +12.97 mV, which lies inside the 13.58 mV reach on the side that it needs, and the trim bench left at most 0.77 mV there.

## Attempts

Every row below is one trim_steps run per corner without mismatch. The largest step is the trim_step row at ff_1v89_85, which the reach at ss_1v71_m40 trades against.

| Attempt | Comparator | Reach, ss_1v71_m40 (mV) | Largest step, ff_1v89_85 (mV) |
|---|---|---|---|
| Banks on the preamplifier outputs, pair in strong inversion | schematic | 12.75 | 1.50 (mean) |
| Pair near weak inversion, hvt integration capacitors, lvt units | schematic | 14.66 | 1.32 |
| Driven plates, pfet_01v8 unit 0.84 µm by 0.15 µm (make layout at bf29c32) | extraction | 12.73 | 1.31 |
| Tail stopped at the decision (caac229) | extraction | 12.56 | 1.29 |
| Tail stopped, clkb and ready chain redrawn (CI run of 5013171) | extraction | 12.61 | 1.29 |
| Tail stopped, input pair 16 µm by 0.9 µm, n-well on vdd (09aadb4) | extraction | 11.38 | not run |
| Integration capacitors pfet_01v8 like the trim units (on 4ab75e3, see below) | schematic | 15.84 (16.34 on the design's schematic) | 1.61 (1.62) |

Only the second attempt met both rows, and it did so on the schematic. On the extraction the step spreads about 1.5 times from ss_1v71_m40 to ff_1v89_85, while the two rows together allow 1.45 times, so trim_reach stays in signoff/pending with 12.61 mV at ss_1v71_m40. trim_offset, the row that the reach serves, is met at every corner over the 20 seeds.

## Integration capacitors of the trim units' type

The integration capacitors MCDP and MCDN are pfet_01v8_hvt and the trim units pfet_01v8. With both of one type, the unit and the node capacitance would follow one threshold over the corners, which might take part of the spread out of the step. The attempt was made on a copy of the project with tests/cases/comparator_same_type_caps.patch applied, which turns MCDP and MCDN into pfet_01v8 of the same size (W = 6 µm, L = 1.2 µm). Both the copy and the design were run as schematics with `signoff sim signoff/hydrotrim.toml trim_steps --corner ss_1v71_m40,ff_1v89_85 --schematic` at commit 4ab75e3, because the drawn layout still holds the hvt devices. The schematic has none of the extraction's wiring on dip and din, so its steps are 1.25 to 1.3 times larger, and only the spread between the corners carries over to the layout.

| Comparator | Largest step, ss_1v71_m40 (mV) | Reach, ss_1v71_m40 (mV) | Largest step, ff_1v89_85 (mV) | Reach, ff_1v89_85 (mV) | Largest step at ff over reach/15 at ss |
|---|---|---|---|---|---|
| Extraction, hvt integration capacitors (design) | 0.856 | 12.61 | 1.294 | 19.14 | 1.54 |
| Schematic, hvt integration capacitors (design) | 1.106 | 16.34 | 1.622 | 24.09 | 1.49 |
| Schematic, pfet_01v8 integration capacitors | 1.067 | 15.84 | 1.614 | 23.98 | 1.53 |

The rows need a largest step of at most 1.35 mV and a reach of at least 14 mV, so the last column must be at most 1.45 for some unit size to meet both. The same device type raises the spread instead of lowering it. The node capacitance now stays inverted longer at ss_1v71_m40, so the step there falls by 3.5 % while the step at ff_1v89_85 barely moves. This is the loss of inversion that the hvt capacitors were chosen for (design note on the comparator trim node). The circuit keeps its hvt integration capacitors, and the attempt is listed in the table above. tt_1v80_27 was not run for this attempt.

## Expected share of parts out of trim

Twenty seeds at a corner can pass trim_offset while a share of parts would still fail it, so the trim's yield is estimated from normal tails of the offset before trim. The search keeps a bit while the shorted-input decision is 1, so it stops on the highest code whose trip point is still below zero, or on code 0 when none is. Inside the reach the offset left after trim therefore lies between minus one step and zero, and with every step under 1.5 mV no such part fails. A part fails only when it lies beyond the reach by more than 1.5 mV. With m the offset that mismatch adds (normal, sigma as measured before trim), o16 the trip point at code 16 without mismatch, and the reaches taken from code 16 down to code 0 and up to code 31, a part fails when

- m < -(o16 + reach up + 1.5 mV), so that code 31 leaves it below -1.5 mV, or
- m > reach down - o16 + 1.5 mV, so that code 0 leaves it above +1.5 mV.

It lies beyond the reach when the same conditions hold without the 1.5 mV. `untrimmable_share` in python/hydrotrim/trim.py computes both shares.

The sigmas are those of the trim bench over 20 seeds (offset_sigma in the clean-clone CI run of e5211d2). The trip point at code 16, the reaches and the largest step come from `signoff sim signoff/hydrotrim.toml trim_steps --corner tt_1v80_27,ss_1v71_m40,ff_1v89_85 -j 1` at commit 4ab75e3, on the extracted comparator without mismatch. These figures are an estimate from normal tails, not a simulated yield.

| Corner | Sigma (mV) | Trip point at code 16 (mV) | Reach down, up (mV) | Largest step (mV) | Beyond reach (%) | Above 1.5 mV after trim (%) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 4.86 | +0.71 | 16.78, 15.72 | 1.06 | 0.084 | 0.026 |
| ss_1v71_m40 | 4.93 | +0.60 | 13.47, 12.61 | 0.86 | 0.82 | 0.32 |
| ff_1v89_85 | 4.99 | +0.88 | 20.43, 19.14 | 1.29 | 0.0075 | 0.0020 |

Taken symmetric with the smaller reach and no trip point at code 16, the slow corner gives 1.05 % beyond the reach and 0.42 % above 1.5 mV. The trip point of +0.60 mV at code 16 adds to the smaller reach up to code 31 and takes from the larger one down to code 0, so the failing tails there start at -14.71 mV and +14.37 mV of mismatch offset, both beyond 14.11 mV. At ss_1v71_m40 about one part in 310 would still be out of trim, and 20 seeds show none of them with a probability of about 94 %.

The clean-clone CI run of commit 182a056 loads the trim deck with the plate capacitance in place of the whole DAC cell, which gives the comparator's devices other mismatch draws (design note on CI CPU time). Its 20 seeds gave smaller sigmas with the same trip points and reaches, and so smaller shares:

| Corner | Sigma (mV) | Beyond reach (%) | Above 1.5 mV after trim (%) |
|---|---|---|---|
| tt_1v80_27 | 4.45 | 0.026 | 0.0067 |
| ss_1v71_m40 | 4.49 | 0.37 | 0.12 |
| ff_1v89_85 | 4.59 | 0.0020 | 0.0004 |

The two sets of draws differ by about 10 % in sigma, within what 20 seeds can tell apart, and the share above 1.5 mV at ss_1v71_m40 moves by almost three times between them.

# Comparator trim node and trim weight over corners

## Problem

The trim step must stay between about 1.0 mV (so that 15 steps cover 15 mV) and 1.4 mV at every corner, so the trim weight may vary by at most 1.4 times from ss_1v71_m40 to ff_1v89_85. The first schematic placed the trim banks on the latch nodes (xp, xn) as the architecture describes, with minimum MOS capacitors switched to vss. The cmp_offset bench on that schematic (now cmp_timing, without its offset cases), one run per corner without mismatch, gave these mean trim steps:

| Corner | Trim step, latch-node banks (mV) |
|---|---|
| ss_1v71_m40 | 0.80 |
| tt_1v80_27 | 1.63 |
| ff_1v89_85 | 3.87 |

## Cause

A capacitance imbalance on the latch nodes is referred to the input through the latch's own current-to-overdrive ratio and then through the preamplifier's integration gain. Both factors grow with a lower threshold and a higher temperature, so their product spreads by nearly five times across the corners.

## Fix

The banks now load the preamplifier outputs (dip, din), which are the latch's input nodes. An imbalance there gives an input-referred offset of (ΔC/C)·(I/gm) of the input pair alone. Three changes keep that factor as steady as the circuit allows:

- The trim units and the fixed integration capacitors are PMOS capacitors whose channel sits at vdd, so they stay inverted (linear) while the nodes integrate from 0 V. NMOS units with the channel at vss were in depletion in exactly that window, and their capacitance followed the threshold.
- The input pair runs in strong inversion (W = 2 µm, L = 2 µm), so I/gm follows the overdrive rather than kT/q.
- The tail is saturated with its gate at vss, so the pair overdrive follows the tail's vdd minus threshold.

The cmp_span runs on the schematic (a deck since folded into the trim_steps bench) gave these mean steps with those sizes:

| Corner | Trim step, preamplifier-output banks (mV) |
|---|---|
| ss_1v71_m40 | 0.86 |
| tt_1v80_27 | 1.27 |
| ff_1v89_85 | 1.50 |

The spread fell from 4.8 to 1.75 times. That was still above 1.4, so no single unit size met both the range at ss_1v71_m40 and the step at ff_1v89_85.

## Remaining spread

A run of the pair's operating point with dip and din held at 0.3 V showed that the tail (W = 3 µm, L = 0.5 µm) was in its linear region, with the tail node at 1.66 to 1.76 V. The pair set its own current, and its overdrive of vdd minus 0.6 V minus its threshold ran from 0.42 V at ss_1v71_m40 to 0.95 V at ff_1v89_85. A low-threshold tail left the spread at 1.75 times, which confirmed that the tail did not set it.

The spread was closed with sizes and device types alone, so no bias block was needed:

- The tail is now W = 1 µm, L = 1 µm and limits the current (21 µA at tt_1v80_27), and the pair is W = 16 µm, L = 0.5 µm. The pair then runs near weak inversion, where I/gm follows kT/q more than the overdrive (61 mV at ss_1v71_m40, 80 mV at tt_1v80_27, 97 mV at ff_1v89_85).
- The integration capacitors MCDP and MCDN are pfet_01v8_hvt. Their channel at vdd leaves inversion near the top of the integration window at ss_1v71_m40 only, so the node capacitance falls there and the trim step rises.
- The trim capacitors are pfet_01v8_lvt (W = 0.49 µm, L = 0.35 µm), so a selected unit stays inverted up to the decision at every corner.

The trim_steps bench on the schematic, every code bisected without mismatch, gave these figures:

| Corner | Largest step (mV) | Smallest step (mV) | Reach, smaller side (mV) |
|---|---|---|---|
| ss_1v71_m40 | 1.00 | 0.97 | 14.66 |
| tt_1v80_27 | 1.20 | 1.18 | 17.81 |
| ff_1v89_85 | 1.32 | 1.29 | 19.53 |

The largest step over the smallest mean step is now 1.35 times.

Wiring on dip and din lowers every step by the same fraction. A design run with 3 fF added to each of dip and din and 1 fF to each of xp and xn (codes 0, 16 and 31 bisected, no mismatch) lowered the mean step from 0.975 to 0.944 mV at ss_1v71_m40 and from 1.292 to 1.248 mV at ff_1v89_85, and the reach at ss_1v71_m40 from 14.63 to 14.16 mV. The drawn comparator should therefore keep the wiring of dip and din under about 3 fF each, or the trim capacitors must widen once the extraction is known.

## Driven plates

The layout showed that a floating plate loses most of the step to its own wiring, so the idle plates are now pulled to vss and the unit is a pfet_01v8 of W = 0.84 µm, L = 0.15 µm, sized on the extraction. With driven plates the step spreads about 1.5 times from ss_1v71_m40 to ff_1v89_85 (see the design note on the trim weight on the extracted comparator).

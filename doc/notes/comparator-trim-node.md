# Comparator trim node and trim weight over corners

## Problem

The trim step must stay between about 1.0 mV (so that 15 steps cover 15 mV) and 1.4 mV at every corner, so the trim weight may vary by at most 1.4 times from ss_1v71_m40 to ff_1v89_85. The first schematic placed the trim banks on the latch nodes (xp, xn) as the architecture describes, with minimum MOS capacitors switched to vss. The cmp_offset bench on that schematic, one run per corner without mismatch, gave these mean trim steps:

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

The cmp_span runs on the schematic gave these mean steps with the final sizes:

| Corner | Trim step, preamplifier-output banks (mV) |
|---|---|
| ss_1v71_m40 | 0.86 |
| tt_1v80_27 | 1.27 |
| ff_1v89_85 | 1.50 |

The spread fell from 4.8 to 1.75 times. That is still above 1.4, so no single unit size meets both the range at ss_1v71_m40 and the step at ff_1v89_85. The remaining spread follows the tail's vdd minus threshold, and closing it needs a tail current that tracks the pair's mobility and threshold, which the no-bias rule for blocks does not allow. The trim node differs from the architecture's block table, so it must be confirmed there.

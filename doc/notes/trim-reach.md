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

Only the second attempt met both rows, and it did so on the schematic. On the extraction the step spreads about 1.5 times from ss_1v71_m40 to ff_1v89_85, while the two rows together allow 1.45 times, so trim_reach stays in signoff/pending with 12.61 mV at ss_1v71_m40. trim_offset, the row that the reach serves, is met at every corner over the 20 seeds.

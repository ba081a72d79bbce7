# Trim reach at the slow corner

## What failed

The trim bench over 20 mismatch seeds met the 1.5 mV limit after trim at tt_1v80_27 (largest 1.26 mV), but at ss_1v71_m40 one seed ended at 4.20 mV. Its offset before trim was -16.96 mV, and the trim there reaches only 12.75 mV on either side of code 16. These figures come from the schematic comparator.

## Cause

Two budgets of the comparator are missed at once. The offset sigma over the 20 seeds is 7.1 mV at tt_1v80_27 and 6.8 mV at ss_1v71_m40, against a budget of 5 mV, so about one seed in twenty lies beyond 2.4 sigma. The trim step also falls from 1.27 mV at tt_1v80_27 to 0.86 mV at ss_1v71_m40, because the weight of the trim capacitors on the preamplifier outputs follows the preamplifier's integration gain, which is lowest when cold and slow.

## Fix

Not fixed yet, and the trim_offset row stands in signoff/pending with this figure. The offset sigma must come down to the 5 mV budget, which first needs the shares of the preamplifier pair and the latch input pair measured, and the trim step must stay at or above 1.0 mV at ss_1v71_m40 without passing 1.4 mV at ff_1v89_85.

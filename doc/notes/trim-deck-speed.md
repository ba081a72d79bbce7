# Simulator settings in the trim decks

## What failed

With `.options klu bypass=1` added to the trim decks, the trim_steps bench at ss_1v71_m40 showed single trip points off by up to 0.4 mV, so that one step read 1.15 mV and the next 0.82 mV where the circuit gives 0.98 mV each. At ff_1v89_85 one step read 1.68 mV, over the 1.35 mV limit, while every step is 1.30 to 1.34 mV. These figures come from the schematic comparator.

## Cause

Bisections of single codes at ss_1v71_m40 with each setting alone showed that the shorter transient (0.1 ns step, 20 ns) gives the same trip points as the first setting (0.05 ns step, 30 ns) within 16 µV, and that KLU with bypass moves them by 0.1 to 0.2 mV. Bypass skips a device whose terminals moved less than the tolerance, and a trip point within tens of microvolts is decided by exactly such small movements.

## Fix

The trim decks run each decision as `tran 0.1n 20n` without KLU or bypass. All 32 trip points of the trim_steps bench at ss_1v71_m40 then match those of the first setting within 16 µV (one bisection step). Seeds 3, 7 and 12 of the trim bench at ss_1v71_m40, rerun with the first setting, gave the same codes and the same offsets within 31 µV (one bisection step). The bench took 134 to 147 CPU-seconds per corner in its final runs.

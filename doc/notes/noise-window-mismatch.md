# Noise window on a mismatch seed

## What failed

model_fft at ss_1v71_m40 over 20 seeds (commit e2366fc) gave no value for seed 19. The noise deck, which the bench runs as benches/noise.sp stands, stopped with "measure tlatch: out of interval", so the sndr, dnl and missing_codes rows read as not measured at that corner.

## Cause

The deck ended the integration window where latch node xp fell through 0.9 vdd. With the seed's offset the other side won: xn crossed the knee 16.2 ns after the clock, and xp never went below 1.63 V, because the latch regenerated before it got there. Without mismatch xp and xn fall together until the knee, so the noise bench in CI had never met this. A longer transient (40 ns) did not help.

## Fix

The window now ends where the first of xp and xn falls through the knee (the lower of the two nodes). Seed 19 then gave a window of 14.7 ns, and the 20-seed run at ss_1v71_m40 on commit d85fd96 gave a value for every seed. The noise bench's figures at the three CI corners moved by 0.2 % at most (100.09 to 100.31 µV at tt_1v80_27), because the two nodes reach the knee within a few picoseconds of each other without mismatch.

# Extra comparator cycles in one conversion at typical

## What failed

The adc bench at tt_1v80_27 counted 16 comparator cycles in one of its 32 conversions (input -108.98 mV, code 465, which was right), so the row cycles_max (exactly 11) missed. It showed in `signoff sim` of the adc bench on commit d85fd96 and again in the clean-clone CI run of commit bb655f1, both with the 10 µm boot capacitor in the sampling switches. The CI run of commit 348a04a, with the 5 µm boot capacitor, counted 11 cycles in every conversion, and so did ss_1v71_m40 and ff_1v89_85 on the new switch.

## What is known

The saved vectors of that deck (clk_comp, track, eoc and data) show 16 clk_comp pulses about 22 ns apart, each high for 8 to 11 ns as in the other conversions, so no decision was slow. data changed 320 ns after the sampling edge, after the fifteenth ready, and eoc and track rose on the sixteenth. The SAR registers therefore took 15 ready edges for 10 decisions, and five ready edges moved no bit. track stayed below 15 mV throughout, so the registers were not reset by it.

A two-conversion deck with the same two inputs in a row (code 513, then the failing input, same corner and simulator settings) gave 11 cycles, with every residue at least 1.17 mV from the comparator's trip point and dp and dn set one bit per ready edge. The event depends on what the deck ran before it.

## Cause and fix

Not found yet. A ready edge moves no bit when dp[k] and dn[k] both take 0, which happens when outp sits between the logic thresholds as ready rises. The next step is to rerun the adc deck at tt_1v80_27 with outp, outn, ready, done and every dp and dn saved (about 38 CPU minutes) and read the five edges. The row stays in signoff/pending until then.

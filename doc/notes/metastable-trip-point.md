# Trip point of the LSB decision inside the converter

## What failed

The metastable bench took the comparator's trip point from a separate deck (the comparator alone with the DAC as its load, repeated decisions at one input) and searched the converter's input until the LSB residue sat on it. At tt_1v80_27 the search ended 0.32 µV from that trip point, yet the LSB came out 1 where the residue's sign said 0, and the decision took 7.15 ns against a median of 6.62 ns for the other nine, so nothing showed that it was near-metastable.

## Cause

After nine decisions the comparator's trip point is not the one that the separate deck finds. Bisecting on the LSB bit itself put it between +553.7 µV and +564.7 µV at tt_1v80_27, 72 µV below the separate deck's +631.4 µV, and within about 6 µV of it at ss_1v71_m40 and ff_1v89_85 (metastable bench, schematic comparator before its resizing).

## Fix

The bench now starts at the separate deck's trip point and then bisects on the LSB bit until two runs whose residues lie less than 16 µV apart give opposite bits. The overdrive that the lsb_overdrive row holds is the width of that bracket, and the bench reports the slower of the two decisions, its track phase and the median time of the other nine decisions.

# Trip point of the LSB decision inside the converter

## What failed

The metastable bench took the comparator's trip point from a separate deck (the comparator alone with the DAC as its load, repeated decisions at one input) and searched the converter's input until the LSB residue sat on it. At tt_1v80_27 the search ended 0.32 µV from that trip point, yet the LSB came out 1 where the residue's sign said 0, and the decision took 7.15 ns against a median of 6.62 ns for the other nine, so nothing showed that it was near-metastable.

## Cause

After nine decisions the comparator's trip point is not the one that the separate deck finds. Bisecting on the LSB bit itself put it between +553.7 µV and +564.7 µV at tt_1v80_27, 72 µV below the separate deck's +631.4 µV, and within about 6 µV of it at ss_1v71_m40 and ff_1v89_85 (metastable bench, schematic comparator before its resizing).

## Fix

The bench starts at the separate deck's trip point and then searches the input until two runs whose residues lie less than 16 µV apart give opposite LSB bits. The overdrive that the lsb_overdrive row holds is the width of that bracket, and the bench reports the slower of the two decisions, its track phase and the median time of the other nine decisions.

Each run after the first is aimed from the LSB bits and decision times of the runs before it. The decision time grows as tau ln(1/distance) plus a constant, and that constant differs between an LSB of 1 and of 0, so runs on opposite sides are never paired on their own. The trip point is placed by the first of these that applies:

1. With two runs on each side, the fit over both sides: the time constant at which the two sides place the trip point at the same input. It needs no time constant from the separate deck.
2. With three runs on one side, a fit of the trip point and the time constant to those three. It is dropped when the times show no curvature or the time constant lies outside a quarter to four times the separate deck's.
3. With two runs on one side, their time difference and the separate deck's time constant.

Two runs are paired only when the nearer one decided at least 0.02 tau later, and the two fits use only runs at least 0.25 tau apart. A run is aimed 2 to 6 µV past the estimate, on the side whose nearest run lies farther from it, and always inside the bracket. An estimate from one side that falls outside the bracket is brought back an eighth of the bracket inside it, and the search bisects only when two runs in a row failed to halve the bracket or no estimate exists. Before the bracket exists, a step from the separate deck's time constant that reaches more than six times the spacing of its two runs goes half of the way, so that the next run normally lands on the same side and the three-run fit can take over.

The separate deck's time constant is a poor guide inside the converter, and the decision times do not follow the residue closely enough to fit a curvature from runs that decided only a few picoseconds apart, which is why the fits ask for the larger spacing. At ff_1v89_85 (commit edab7b0, `signoff sim signoff/hydrotrim.toml metastable --corner ff_1v89_85 --out build/meta-ff`, extracted comparator) the separate deck fits 94.0 ps, yet its own steps on the upper side took 53 ps longer at 2.4 µV than at 7.3 µV from its trip point (a slope near 48 ps) and 170 ps longer at 76 µV than at 388 µV (near 104 ps). In the converter the two first runs, about 190 and 230 µV above the trip point, decided only 11 ps apart. In a run of the same bench at commit f193cf1, stopped after four runs, a run 13 µV nearer the trip point than another (730.05 against 743.08 µV, both with an LSB of 1) decided 11 ps sooner. The costs of the search, corner by corner, are in the section "Metastable bench without bypass" of the note on CI CPU time on the extracted comparator.

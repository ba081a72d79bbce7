# Comparator layout symmetry

## Problem

The comparator's trip point at trim code 16 without mismatch must stay within 1.5 mV of zero on the extracted layout (the offset_code16 row of signoff/ht_comparator.toml). The first routed layout of layout/ht_comparator.tcl gave these trip points, against +0.64 mV on the schematic at tt_1v80_27 (cmp_trip bench, `signoff sim` on the extraction):

| Layout | tt_1v80_27 (mV) | ss_1v71_m40 (mV) | ff_1v89_85 (mV) |
|---|---|---|---|
| First routing, one track a net | between -3.6 and -2.1 | -2.11 | -3.62 |
| Mirror pairs sharing tracks, symmetric spines | +4.76 | +2.91 | +6.47 |

## Cause

At tt_1v80_27 the trip point moves by about 2.5 mV for each femtofarad of difference between dip and din. A femtofarad on xp alone moves it by 0.6 mV at tt_1v80_27 and 2.3 mV at ff_1v89_85 (the latch strap fault adds 2.4 fF). Several parts of the routing loaded one side only:

- A mirror pair on two tracks of one sub-channel, or a pair that crosses there, gives each net other neighbours and other stub crossings.
- A spine of a one-sided net (a trim bit, the ready chain) ran beside one latch-side spine only.
- The clock inverter stood beside one half of the latch, so clk_comp and clkb coupled 0.2 to 0.5 fF more to xp than to xn.
- A centred device of one finger has its drain on one side.
- The trim banks drawn as one multi-finger device a bit put a fixed overhead of about 0.3 fF on each bit, so the two sides at code 16 (15 units against 16) did not differ by one unit.

## Fix

- Each mirror pair (dip/din, xp/xn, inp/inn, sp/sn, outp/outn) shares one track in every sub-channel where its two nets do not overlap. A pair whose pins change sides between sub-channels gets a spine on each side and a crossover track pair that carries no pins.
- tail, clkb, clk_comp, vdd and vss get one spine on each side of the centre line, and every other spine is kept beyond the tracks of the sensitive nets.
- Symmetric tracks, crossing pairs and the remaining nets are separated by two free tracks, and a sensitive outermost track keeps two free tracks from the next sub-channel.
- The latch rows hold only the latch, the resets, the output inverters (each on the side of its input's gates) and the clock inverter at the centre. The ready chain and the trim inverters have rows of their own.
- Centred devices have two fingers with the drain in the middle, and strips on the body net join the guard ring line directly.
- The trim banks are unit cells.

`signoff run signoff/ht_comparator.toml -j 2` on the final layout (make layout at 39ecb9f) gave these trip points, with the schematic from `signoff sim signoff/ht_comparator.toml cmp_trip --schematic`:

| Corner | Schematic (mV) | Extracted layout (mV) |
|---|---|---|
| tt_1v80_27 | +0.64 | +0.88 |
| ss_1v71_m40 | +0.43 | +0.62 |
| ff_1v89_85 | +0.75 | +1.11 |

Capacitance only was extracted. About +0.5 mV of the remaining shift comes from differences of 0.05 to 0.2 fF between dip and din (to vdd, vss and the inputs), which have not been traced to single wires.

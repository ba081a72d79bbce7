# Trim weight on the extracted comparator

## Design

Each trim unit is a pfet_01v8 capacitor (W = 0.84 µm, L = 0.15 µm) with its gate on dip or din and its plate (source and drain) on the bit's plate net. A selected bit's PMOS switches tie the plate to vdd, so the unit's channel stays inverted while the node integrates. A plate driver, one minimum nfet_01v8 for each bit and side (MDP0 to MDP4, MDN0 to MDN4), pulls the plate of an idle bit to vss. With its switches it forms a static inverter, so the plate is never left floating. The step is then the unit's inverted capacitance less its depleted capacitance, and wiring on the plate adds to neither state.

In the layout each capacitor unit faces its switch, a bar across the switches joins each bit's plate, and only the switch nearest the centre line takes the plate to a track and on to its driver in the top row. The driver row holds the din bank's drivers on the right of the centre line and the dip bank's drivers on the left, like the banks below it.

## Problem

The trim step must stay near its schematic value on the extraction, because the trim search and the reach of the trim are judged there. With floating plates the first layouts lost most of the step. The cmp_trip deck at codes 15, 16, 0 and 31 (the same deck with other trim sources) gave these figures at tt_1v80_27:

| Layout | Step 15 to 16 (mV) | Codes 0 to 31 (mV) |
|---|---|---|
| Schematic, first sizes | 1.27 | -19.71 to +19.71 |
| Unit cells, plates joined on tracks and spines | -0.25 | not run |
| Unit cells, each capacitor joined to its switch, plates joined on tracks | 0.31 | -9.21 to +10.88 |
| Plates joined by a bar (make layout at 39ecb9f) | 0.43 | -9.18 to +10.51 |

On the last of these the middle step was 0.26 mV at ss_1v71_m40 and 0.55 mV at ff_1v89_85, and codes 0 to 31 spanned -5.65 to +6.63 mV at ss_1v71_m40.

## Cause

A switched-off unit with a floating plate still loads its node through the series path of its gate capacitance and its plate's own capacitance. Every femtofarad on the plate raises that off-state load and so shrinks the step. On the schematic a plate carries only its junctions. On the layout it also carries its source and drain strips, the joint to its switch and its share of the bit's plate wiring, about 1.0 to 1.2 fF a unit. The fringe capacitance of each metal is about 40 aF for each micrometre of edge, so these short wires add up. The wiring on dip and din (about 38 fF each) lowers the step further, because the step scales with the inverse of the node capacitance. Where the plates of a bit share wiring, the fixed part weighs more on the small bits, so the step between codes 15 and 16 suffers most.

## Fix

The plates are driven. With the plate at vss through the driver, a unit's off-state capacitance no longer depends on what its plate carries, so the unit is sized on the extraction alone. The layout was first redrawn with the resized schematic's unit (pfet_01v8_lvt, W = 0.49 µm, L = 0.35 µm) and driven plates. The trim_steps bench on that extraction gave steps three times the floating-plate layout's and about 1.5 times the schematic's:

| Corner | Smallest step (mV) | Largest step (mV) | Reach, smaller side (mV) |
|---|---|---|---|
| ss_1v71_m40 | 1.43 | 1.47 | 21.73 |
| tt_1v80_27 | 1.75 | 1.81 | 26.64 |
| ff_1v89_85 | 2.18 | 2.25 | 33.25 |

The pfet_01v8_lvt unit can't shrink to about 0.6 times its area, because its least size (W = 0.42 µm, L = 0.35 µm) is 0.86 times. A larger node capacitance would lower the step instead, but it raises the comparator power in proportion. The unit is therefore a pfet_01v8 of L = 0.15 µm, and the switches keep that length, so a capacitor and its switch share one pitch. Short bisection runs of codes 16, 29, 30, 31 and 0 on the extraction (a scratch script around the trim bench's deck, not kept) set the width:

| Unit, integration capacitors | Mean step, ss_1v71_m40 (mV) | Mean step, ff_1v89_85 (mV) | Ratio |
|---|---|---|---|
| W = 0.6 µm, MCDP and MCDN W = 6 µm | 0.666 | 1.029 | 1.55 |
| W = 0.84 µm, MCDP and MCDN W = 6 µm | 0.848 | 1.284 | 1.51 |
| W = 0.84 µm, MCDP and MCDN W = 8 µm | 0.742 | 1.107 | 1.49 |

The ratio of the steps at ff_1v89_85 and ss_1v71_m40 stays near 1.5 with every unit, because the pair runs near weak inversion, where I/gm follows kT/q (233 K to 358 K is 1.54 times). The rows need at most 1.35 mV at ff_1v89_85 and a reach of 14 mV at ss_1v71_m40, that is 15 steps of at least 0.93 mV, so a ratio of 1.45 at most. The integration capacitors were not shrunk by the 38 fF of dip and din wiring. Larger hvt capacitors lower the ratio a little, because their loss of inversion near the top of the window at ss_1v71_m40 then weighs more, and smaller ones raise it. W = 0.84 µm is the widest unit that keeps the largest step at ff_1v89_85 under 1.35 mV with some margin.

## Results on the extracted layout

These figures come from `signoff sim signoff/hydrotrim.toml BENCH --corner C` with the comparator's layout in hydrotrim.toml (make layout at bf29c32, 739 fF of wiring, 8677 µm²), 20 seeds for the trim bench. The trip points at code 16 are those of `signoff run signoff/ht_comparator.toml` (cmp_trip). The DAC load in the deck is the ht_cdac schematic, because that block is not drawn yet, so signoff labels the rows "on the schematic". The comparator in the deck is its extraction.

| Corner | Smallest step (mV) | Largest step (mV) | Middle step (mV) | Reach, smaller side (mV) | Trip point at code 16 (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| ss_1v71_m40 | 0.841 | 0.864 | 0.848 | 12.73 | +0.62 | 255.9 |
| tt_1v80_27 | 1.044 | 1.067 | 1.067 | 15.83 | +0.76 | 260.5 |
| ff_1v89_85 | 1.270 | 1.309 | 1.302 | 19.28 | +0.93 | 254.4 |

| Corner | Offset after trim, worst seed (mV) | Offset sigma (mV) | Power (µW) | ready after outp or outn (ns) | Noise (µV rms) | trim CPU per seed (s) |
|---|---|---|---|---|---|---|
| ss_1v71_m40 | 0.77 | 4.92 | 13.1 | 6.23 | 69 | 41 to 54 |
| tt_1v80_27 | 0.89 | 4.89 | 18.1 | 4.67 | 98 | 33 to 42 |
| ff_1v89_85 | 1.27 | 4.99 | 24.1 | 3.63 | 124 | 43 to 55 |

The trim_step row is met at every corner. The trim_reach row is missed at ss_1v71_m40 by 1.27 mV, and it can't be met together with trim_step while the step spreads 1.5 times over the corners. To meet both, the step's temperature dependence must fall, for example with a pair in stronger inversion or an integration capacitance that falls with temperature.

## Power on the extracted layout

The comparator_power row was missed on this extraction at tt_1v80_27 and ff_1v89_85, because the tail ran for the whole evaluation phase. The design note on comparator power gives the cause, the fix and the figures since.

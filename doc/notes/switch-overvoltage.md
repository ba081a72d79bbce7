# Boot capacitor bottom plate undershoot

## What failed

The first schematic of ht_sample_switch printed vmax_pair = 2.24 V in benches/switch_settle.sp at tt_1v80_27. The pair was the gate of M12 (track, at vdd) against the boot capacitor bottom plate and the M9 gate node, 1 ns after track rose with vin at 0 V.

## Cause

M7 released the bottom plate on the same edge that starts the turn-on. The gate then charged from the boot capacitor while the bottom plate was floating, because M4 is long on purpose so that the booted gate ramps behind the top plate. The charge drawn from the capacitor pulled the bottom plate to -0.44 V.

## First fix

M7 was driven by its own inverter whose pull-down was 4 µm long, so trackd fell about 1 ns after track rose. That removed most of the undershoot at the rising edge, but switch_settle still printed vmax_pair = 2.14 V at tt_1v80_27, 2.12 V at ss_1v71_m40 and 2.09 V at ff_1v89_85. The long pull-down was the cause. Its gate channel coupled both edges of track into trackd, which it held only weakly. At the falling edge trackd went 0.3 V to 0.4 V below vss (trackd against vdd), and at the rising edge it rose about 0.15 V above vdd. The bottom plate still fell to -0.11 V, because trackd ramped down within about 1 ns. At ff_1v89_85 the gate against the bottom plate also reached 2.09 V at the falling edge, because M7 pulled the bottom plate down faster than M13 and M14 pulled the gate. A long pull-down with a steady gate (a starved stack) was tried, and it brought the rising-edge undershoot back through charge sharing, so it was withdrawn.

## Fix

trackd is now a NAND of track and a copy of track delayed by a kit poly resistor and MIM capacitor (R1, C2). trackd falls 3.7 ns after track rises at tt_1v80_27, 5.1 ns at ss_1v71_m40 and 2.9 ns at ff_1v89_85. Every device of the NAND is short, so no gate channel couples an edge into a weakly held node. trackd rises with the falling edge of track and falls cleanly after the delay, by which time the gate has charged from the boot capacitor. The delayed input drives the NMOS next to the output, so trackd shares no charge with the stack's middle node while it waits.

The falling edge was then balanced with the following sizes:

| Device | Before | Now | Reason |
|---|---|---|---|
| M7 | 0.84 µm | 2.5 µm | holds the bottom plate on vss while the gate discharges through M9 |
| M13, M14 | 0.84 µm | 1.68 µm | the gate falls as fast as the bottom plate |
| M15 | 0.84 µm | 0.42 µm | trackd rises just after trackb, so the gate starts to fall first |
| M6 | 0.42 µm | 0.84 µm | keeps the p-well on vss when the input steps during hold |

switch_settle (schematic, one run per corner) now prints vmax_pair = 1.82 V at tt_1v80_27, 1.74 V at ss_1v71_m40 and 1.91 V at ff_1v89_85. At ff_1v89_85 the worst pairs are trackd against the bottom plate and the p-well against vdd, each about 20 mV past the 1.89 V supply. Settling, droop and power are unchanged within the bench's resolution. The delay was swept through the length of R1 (50 µm in the design):

| R1 length | vmax_pair, ss_1v71_m40 | vmax_pair, ff_1v89_85 |
|---|---|---|
| 100 µm | 1.74 V | 1.91 V |
| 35 µm | 1.74 V | 1.91 V |
| 20 µm | 1.76 V | 1.91 V |
| 10 µm | 1.89 V | 1.92 V |
| 5 µm | 1.96 V | 1.98 V |

Below about 20 µm the bottom plate dips again at the rising edge (track against the bottom plate on M12), so the delay is about twice what it must be.

## Limits that remain

On a full-scale step the main switch drops a few hundred millivolts while the top plate charges, and the gate follows the input side. The gate-to-top voltage therefore rises with vdd, which makes ff_1v89_85 the worst corner. A wider switch lowers the drop but adds top-plate parasitic and charge injection.

## Larger boot capacitor

C1 was later drawn at 10 µm by 10 µm so that the booted gate holds its drive while tracking (design note on switch tracking at the slow corner). That raised vmax_pair at ff_1v89_85 to 1.93 V, on trackd against the bottom plate as the plate dips to about -0.15 V at the sampling edge. M7 was then widened from 2.5 µm to 3.5 µm, whose gate load slows the rise of trackd. switch_settle (schematic, commit e52e22a) prints vmax_pair = 1.83 V at tt_1v80_27, 1.74 V at ss_1v71_m40 and 1.92 V at ff_1v89_85. At 4 µm and above the worst pair moves to track against the bottom plate at the rising edge.

# Trim weight on the extracted comparator

## Problem

The trim step must stay near its schematic value on the extraction, because the trim search and the reach of the trim are judged there. The cmp_trip deck was run at codes 15, 16, 0 and 31 on each extracted layout (the same deck with other trim sources, bracket ±128 mV for codes 0 and 31):

| Layout | Step 15 to 16, tt_1v80_27 (mV) | Codes 0 to 31, tt_1v80_27 (mV) |
|---|---|---|
| Schematic | 1.27 | -19.71 to +19.71 |
| Unit cells, plates joined on tracks and spines | -0.25 | not run |
| Unit cells, each capacitor joined to its switch, plates joined on tracks | 0.31 | -9.21 to +10.88 |
| Final layout (make layout at 39ecb9f), plates joined by a bar | 0.43 | -9.18 to +10.51 |

On the final layout the middle step is 0.26 mV at ss_1v71_m40 and 0.55 mV at ff_1v89_85 (schematic 0.87 and 1.51), and codes 0 to 31 span -5.65 to +6.63 mV at ss_1v71_m40 (schematic ±13.37 mV).

## Cause

A switched-off unit still loads its node through its plate, so the step is set by the difference between a unit's capacitance with its plate at vdd and with its plate floating. Every femtofarad of wiring on a plate raises the floating value. On the schematic a plate carries only its junctions. On the layout each unit's plate also carries its source and drain strips, the joint to its switch and its share of the bit's plate wiring: about 1.0 to 1.2 fF a unit in the final layout, and 1.5 to 1.9 fF with the plates joined on tracks. The fringe capacitance of each metal is about 40 aF for each micrometre of edge, so these short wires add up. Removing only the plate wiring from the extraction of commit 7f22c50 raised the middle step at tt_1v80_27 from 0.28 to 0.77 mV. The wiring on dip and din (about 38 fF each) lowers the step further, because the step scales with the inverse of the node capacitance. Where the plates of a bit share wiring, its fixed part weighs more on the small bits, and the step between codes 15 and 16 suffers most.

The first layout drew each bit as one multi-finger device. Its wiring between the gate net and a bit's plate was 0.36 fF for bit 0 and 1.86 fF for bit 4, about 0.3 fF a bit more than the unit count gives. That layout was not simulated at code 15.

## Fix

The banks are unit cells. Each capacitor unit is joined straight to the switch that it faces, a bar across each bit's switches joins the bit, and the switch sources join the guard ring line, so no plate reaches a track or a spine and each bit's plate wiring grows with its unit count.

What is left is outside the layout script:

- The schematic joins all units of a bit at one plate node. With a plate node of its own for each unit (capacitor and switch), the layout could drop the bars, and the plate would carry only the unit's own strips and joint. A trial layout without the bars, which does not match the current schematic, gave middle steps of 0.55, 0.34 and 0.71 mV at tt_1v80_27, ss_1v71_m40 and ff_1v89_85.
- The unit size must be chosen on the extraction. There the middle step is about a third of the schematic's at all three corners, and the range from code 0 to code 31 about half at tt_1v80_27 and ss_1v71_m40.

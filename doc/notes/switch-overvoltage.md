# Boot capacitor bottom plate undershoot

## What failed

The first schematic of ht_sample_switch printed vmax_pair = 2.24 V in benches/switch_settle.sp at tt_1v80_27. The pair was the gate of M12 (track, at vdd) against the boot capacitor bottom plate and the M9 gate node, 1 ns after track rose with vin at 0 V.

## Cause

M7 released the bottom plate on the same edge that starts the turn-on. The gate then charged from the boot capacitor while the bottom plate was floating, because M4 is long on purpose so that the booted gate ramps behind the top plate. The charge drawn from the capacitor pulled the bottom plate to -0.44 V.

## Fix

M7 is now driven by its own inverter (M15, M16) whose pull-down is 4 µm long, so trackd falls a few ns after track rises and the gate charges with the bottom plate still on vss. This removed the undershoot at the rising edge.

The fix is incomplete. With the trackd pairs added to the bench, switch_settle still prints vmax_pair = 2.14 V at tt_1v80_27, 2.12 V at ss_1v71_m40 and 2.09 V at ff_1v89_85. At ss_1v71_m40 the worst pair is trackd against vdd at the falling edge of track: the channel of the long M16 couples the track edge into trackd and pushes it about 0.4 V below vss. A long pull-down with a steady gate (a starved stack) was tried, and it brought the rising-edge undershoot back through charge sharing, so it was withdrawn. These figures come from the schematic.

## Limits that remain

On a full-scale step the main switch drops a few hundred millivolts while the top plate charges, and the gate follows the input side. The gate-to-top voltage therefore rises with vdd, which makes ff_1v89_85 the worst corner (see the corner table in the block report). A wider switch lowers the drop but adds top-plate parasitic and charge injection.

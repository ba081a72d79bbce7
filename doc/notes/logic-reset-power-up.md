# Reset test finds every register unknown after reset

## What failed

The first run of the Icarus reset test held rst_n low from time zero and counted 71 unknown output bits: data, eoc, done, dp and dn stayed X through reset and after release, until the first conversion set them.

## Cause

Every register of ht_sar_logic has an asynchronous reset written as a negedge event. A reset that is already low at time zero produces no edge, so no always_ff block ran. The kit's flip-flops clear on the level, so this is a simulation artefact and not a fault of the logic.

## Fix

Both Icarus benches start rst_n unknown and drive it low 1 ns later, as a reset pin settles at power-up. Every output is then known in reset, after release and after each conversion (unknown_outputs = 0). A copy of the logic whose data register has no reset still gives 30 unknown bits, so the test keeps its purpose.

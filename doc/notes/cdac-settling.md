# MSB settling

## What failed

With bottom-plate inverters of 16 µm PMOS and 4 µm NMOS on bit 8, benches/dac_settle.sp at tt_1v80_27 gave settle_ns = 8.8 for the MSB step to 0.25 LSB, against the 8 ns wanted for the loop clock.

## Cause

The vref half of bit 8 is 3.9 pF, and the PMOS pulls it up from a 1.2 V supply with only vref of gate drive. That time constant set the settling.

## Fix

The drivers now scale from 24 µm PMOS and 6 µm NMOS at bit 8, halving per bit down to the 0.42 µm minimum, and bits 8 to 6 have 3 µm and 1.5 µm buffers at vdd level. The same bench then gave 6.0 ns at tt_1v80_27. These figures come from the schematic. The bit-8 PMOS driver was later widened to 40 µm for the cold corner at 1.89 V (see the note on DAC settling at high supply).

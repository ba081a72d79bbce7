# Reference settling in the start-up bench

## What failed

The first start-up run (benches/startup.py at tt_1v80_27) converted +0.9 V, -0.9 V and +0.9 V after the supply ramp as 934, 114 and 900, against ideal codes of 896, 127 and 896. The error changed sign with the input and shrank by about three times from one conversion to the next.

## Cause

The bench ramped vref with vdd over 1 µs and fed it through the adc bench's 10 Ω into 100 nF, a time constant of 1 µs. At the first sampling edge, 1.8 µs after the ramp ended, vref was still about 16 % low, so the DAC's full scale was too small and the codes were too far from mid-scale. The macro started correctly.

## Fix

The start-up bench now feeds vref through 1 Ω, so the same 100 nF settles to 0.05 % about 0.8 µs after the ramp. The run then gave 896, 128 and 896, with no tracking before the first clk rising edge. These figures come from the schematic. The README states the rule for users: vref must be within 0.05 % of its final value at the first sampling edge.

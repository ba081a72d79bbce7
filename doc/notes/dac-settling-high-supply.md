# MSB misses the loop's window with slow devices at 1.89 V

## What failed

At the crossing ss_1v89_m40 (ss devices, 1.89 V, -40 C, high resistors and capacitors), dac_settle gave settle_ns = 14.85 for the MSB step to 0.25 LSB, while the clock bench left the DAC only 11.3 ns between the bit edge and the next clk_comp (dac_window_ns). At that time the MSB step was still 3.5 LSB short. At ss_1v71_m40 the same DAC took 14.87 ns in a window of 16.5 ns.

## Cause

The loop clock's DAC delay is set by a current from vdd into a MIM capacitor, so it shortens by about 30 % from 1.71 V to 1.89 V with slow devices. The bit-8 PMOS driver pulls its bottom plate up from vref with only vref (1.2 V) of gate drive, so the DAC's settling does not change with vdd at all, and the two only matched at 1.71 V.

## Fix

The bottom-plate PMOS drivers now scale from 40 µm at bit 8 (24 µm before) in xschem/gen_cdac.py, and ht_cdac.sch was typed out again. The NMOS drivers are unchanged. dac_settle (schematic, one run each) now gives 9.15 ns at ss_1v71_m40 and at ss_1v89_m40, 3.61 ns at tt_1v80_27 and 2.40 ns at ff_1v89_85. The reference energy at tt_1v80_27 rose from 19.89 pJ to 19.97 pJ and the vdd energy of the DAC's buffers from 0.62 pJ to 0.81 pJ, and the gain error did not change. The whole-converter benches have not been run with the wider drivers.

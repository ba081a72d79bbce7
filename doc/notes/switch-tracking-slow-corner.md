# Sampling switch tracking at the slow corner

## What failed

model_fft at ss_1v71_m40 gave SNDR 45.6 to 47.0 dB and SFDR 45.8 to 47.2 dB on seeds 1 to 3 (commit 30d88ce, schematic switches and DAC, extracted comparator), against the 57 dB of the row sndr. At tt_1v80_27 and ff_1v89_85 the same bench gave about 61.5 dB and 61 dB.

## Cause

The switch deck of model_fft drives both sampling switches with a full-scale differential sine near 490 kHz through 100 Ω, with the DAC plates as capacitors, and holds it every 650 ns after a 600 ns track phase. At ss_1v71_m40 the held value lags the input by 5.5 to 9.8 ns, depending on the input level and on the direction in which the input moves, against about 4.1 ns at tt_1v80_27. The lag is not a fixed delay, so it is distortion. A sine fitted to the 12 held samples leaves 2.6 mV rms at ss_1v71_m40 (about 50 dB below the signal) and 0.12 mV rms at tt_1v80_27 (77 dB below). The same deck with a 0.1 ns step cap and without KLU and bypass gave every held value within 0.05 mV.

The model fits the held error with an offset, a cubic in the input and a lag that grows with the square of the input. At ss_1v71_m40 that fit leaves up to 2.9 mV, against 0.15 to 0.2 mV at tt_1v80_27, and a shorter track phase in the deck gave another pattern. So the switch holds some memory of the earlier track and hold phases that the fit does not describe, and the model's SNDR at ss_1v71_m40 is only an estimate within a few dB.

## Fix

None yet. The row sndr stays open at ss_1v71_m40. The switch's level-dependent lag at -40 °C and 1.71 V has to be brought down before the row can be met, and a switch deck with the converter's own track and hold timing would show whether the memory comes from the p-well tie or from the boot capacitor.

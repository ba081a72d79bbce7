# Sampling switch tracking at the slow corner

## What failed

model_fft at ss_1v71_m40 gave SNDR 48.5 and 49.9 dB and SFDR 49.2 and 50.4 dB on seeds 1 and 2 (commit c601ebd, schematic switches and DAC, extracted comparator), against the 57 dB of the row sndr. At tt_1v80_27 the same runs gave 58.1 and 58.3 dB, which meets the row but not the 59 dB stretch row, and at ff_1v89_85 60.3 and 60.4 dB.

## Cause

The switch deck of model_fft drives both sampling switches with a full-scale differential sine near 490 kHz through 100 Ω, with the DAC plates as capacitors, and holds the plates for 250 ns after each 600 ns track phase, about as a conversion does. At ss_1v71_m40 the held value lags the input by 5.5 to 9.8 ns, depending on the input level and on the direction in which the input moves, against 3.4 to 4.3 ns at tt_1v80_27. The lag is not a fixed delay, so it is distortion. In a side run of the same deck with 12 held samples (not kept), a sine fitted to them left 2.6 mV rms at ss_1v71_m40 (about 50 dB below the signal) and 0.67 mV rms at tt_1v80_27 (62 dB below). The same deck with a 0.1 ns step cap and without KLU and bypass gave every held value within 0.05 mV.

The error depends on the track and hold timing. With 65 ns of tracking and 40 ns of hold, a sine fitted to the held samples left 0.12 mV rms at tt_1v80_27 (77 dB below the signal), and the model's fit left up to 1.6 mV at ss_1v71_m40, so the switch holds some memory of its earlier track and hold phases. The model fits the held error with an offset, a cubic in the input and a lag that grows with the square of the input, and that fit left up to 1.4 mV of the 12 samples at ss_1v71_m40. The bench fits nine samples, which leaves 0.59 mV at ss_1v71_m40 and 0.33 mV at tt_1v80_27 with only three to spare, so the model's SNDR at ss_1v71_m40 is an estimate within a few dB.

## Fix

None yet. The row sndr stays open at ss_1v71_m40 and the stretch row sndr_stretch at tt_1v80_27. The switch's level-dependent lag has to come down before the rows can be met. A run that probes the boot capacitor's voltage and the p-well over a long track phase would show whether the memory comes from the boot capacitor's droop or from the p-well tie.

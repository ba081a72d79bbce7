# Model SNDR against the DAC delay

The model reads each DAC step at the loop clock's measured DAC delay, the time from the register output to the next clk_comp rising edge. Without that dynamic error its SNDR would sit near 61 dB whatever the DAC's settling, so two runs with a shorter delay are kept as a check that the model follows the circuit. Both patch a copy of the project, never the design, and run model_fft at ss_1v71_m40, where the DAC is slowest, on seeds 1 to 3 and on the nominal circuit.

| Command | Patch (tests/cases/) | Timing capacitor of the loop clock's settling delay |
|---|---|---|
| `make model-fft-half-delay` | loop_clock_half_delay.patch | 2 µm by 2 µm in place of 4 µm by 4 µm |
| `make model-fft-short-delay` | loop_clock_short_delay.patch | 1 µm by 1 µm, the smallest that the kit draws |

## Results

The figures come from model_fft with the 10 µm boot capacitor in the switches (schematic switches, DAC and clocks, extracted comparator): the half-delay run on commit e2366fc, the short-delay run on commit 2099031, and the clean row from the 20-seed run `signoff sim signoff/hydrotrim.toml model_fft --corner ss_1v71_m40 --samples 20` on commit d85fd96. The circuits are the same, and d85fd96 changed only the noise deck's window measure.

| Run | DAC delay (ns) | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|---|---|---|
| clean, 20 seeds | 17.5 to 18.1 | 61.71 to 61.84 | | 0.13 to 0.19 | | 0 |
| half delay, seeds 1 to 3 | 8.71 to 8.90 | 60.29 to 60.44 | 81.3 to 83.6 | 1.37 to 2.00 | 1.38 to 1.96 | 4 to 14 |
| half delay, nominal | 8.71 | 60.19 | 81.34 | 1.94 | 1.94 | 6 |
| short delay, seeds 1 to 3 | 6.15 to 6.25 | 46.30 to 47.49 | 59.5 to 60.9 | 10.31 to 10.87 | 10.26 to 10.94 | 163 to 177 |
| short delay, nominal | 6.14 | 46.15 | 59.65 | 10.87 | 10.89 | 180 |

With the delay halved, the step of bit 7 still lacks about 2.7 mV (1.2 LSB) of its settled value when the next decision is clocked. That decision goes wrong only for inputs within 2.7 mV of its threshold, which the next bits can't correct, so the rows dnl and missing_codes fail on every seed while SNDR falls by only 1.5 dB and the row sndr is still met. With a third of the delay the larger bits are read far from settled, and every model row fails, sndr included. At tt_1v80_27 the halved delay (5.8 ns on commit c601ebd) changed no figure by more than 0.1 dB, because the DAC settles within that time there.

The half-delay run therefore does not show the row sndr fail on this circuit, and the short-delay run is kept beside it to show that the row follows the DAC's settling once the error is large enough to reach the sine's codes.

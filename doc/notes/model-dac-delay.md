# Model SNDR against the DAC delay

The model reads each DAC step at the loop clock's measured DAC delay, the time from the register output to the next clk_comp rising edge. Without that dynamic error its SNDR would sit near 61 dB whatever the DAC's settling, so a run with the delay halved is kept as a check that the model follows the circuit.

`make model-fft-half-delay` copies the project into build/model-half-delay, applies tests/cases/loop_clock_half_delay.patch and runs model_fft at ss_1v71_m40 on seeds 1 to 3 and on the nominal circuit. The patch draws the timing capacitor of the loop clock's settling delay at a quarter of its area (4 µm by 4 µm to 2 µm by 2 µm), which the loop deck of model_fft measures as a DAC delay of 8.7 to 8.9 ns in place of 17.5 to 18.1 ns. It is never applied to the design.

The figures below come from model_fft at ss_1v71_m40 on commit 30d88ce (schematic DAC, switches and clocks, extracted comparator). The clean runs are `signoff sim signoff/hydrotrim.toml model_fft --corner ss_1v71_m40 --samples 3` on the same commit.

| Seed | DAC delay (ns) | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|---|---|---|
| 1, half delay | 8.90 | 46.86 | 47.05 | 1.31 | 1.80 | 8 |
| 2, half delay | 8.71 | 45.55 | 45.78 | 1.88 | 2.62 | 12 |
| 3, half delay | 8.87 | 46.98 | 47.18 | 1.88 | 2.23 | 4 |
| nominal, half delay | 8.71 | 46.80 | 47.00 | 1.88 | 2.28 | 6 |
| 1, clean | 18.04 | 46.87 | 47.02 | 0.19 | 0.68 | 0 |
| 2, clean | 17.52 | 45.58 | 45.76 | 0.13 | 1.19 | 0 |
| 3, clean | 18.08 | 47.03 | 47.18 | 0.19 | 0.64 | 0 |

The halved delay leaves the MSB step of bit 7 about 2.7 mV (1.2 LSB) short of its settled value when the next decision is clocked, so the rows sndr, dnl and missing_codes all fail on every seed. At ss_1v71_m40 the sndr row fails on the clean circuit too, because of the sampling switch (design note on switch tracking at the slow corner). There the DAC delay shows in DNL, INL and the missing codes rather than in SNDR.

# Model SNDR against the DAC delay

The model reads each DAC step at the loop clock's measured DAC delay, the time from the register output to the next clk_comp rising edge. Without that dynamic error its SNDR would sit near 61 dB whatever the DAC's settling, so a run with the delay halved is kept as a check that the model follows the circuit.

`make model-fft-half-delay` copies the project into build/model-half-delay, applies tests/cases/loop_clock_half_delay.patch and runs model_fft at ss_1v71_m40 on seeds 1 to 3 and on the nominal circuit. The patch draws the timing capacitor of the loop clock's settling delay at a quarter of its area (4 µm by 4 µm to 2 µm by 2 µm), which the loop deck of model_fft measures as a DAC delay of 8.7 to 8.9 ns in place of 17.5 to 18.1 ns. It is never applied to the design.

The figures below come from model_fft at ss_1v71_m40 on commit c601ebd (schematic DAC, switches and clocks, extracted comparator). The clean runs are `signoff sim signoff/hydrotrim.toml model_fft --corner ss_1v71_m40 --samples 2` on the same commit.

| Run | DAC delay (ns) | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) | Missing codes |
|---|---|---|---|---|---|---|
| seed 1, half delay | 8.90 | 49.78 | 50.38 | 1.31 | 2.48 | 9 |
| seed 2, half delay | 8.71 | 48.43 | 49.22 | 1.94 | 3.66 | 14 |
| seed 3, half delay | 8.87 | 50.00 | 50.57 | 2.00 | 2.49 | 4 |
| nominal, half delay | 8.71 | 49.73 | 50.31 | 2.07 | 3.00 | 7 |
| seed 1, clean | 18.04 | 49.92 | 50.42 | 0.19 | 1.39 | 0 |
| seed 2, clean | 17.52 | 48.53 | 49.22 | 0.19 | 2.02 | 0 |
| nominal, clean | 17.55 | 49.87 | 50.33 | 0.13 | 1.38 | 0 |

With the halved delay the step of bit 7 still lacks about 2.7 mV (1.2 LSB) of its settled value when the next decision is clocked, so the rows dnl and missing_codes fail on every seed, and so does sndr. At ss_1v71_m40 the sndr row fails on the clean circuit too, because of the sampling switch (design note on switch tracking at the slow corner), so there the DAC delay shows in DNL, INL and the missing codes rather than in SNDR. `make model-fft-half-delay HALF_DELAY_CORNER=tt_1v80_27` on the same commit gave a DAC delay of 5.8 to 5.9 ns and the same figures as the clean circuit within 0.1 dB (SNDR 58.07 to 58.41 dB, DNL 0.19 LSB, no missing code on seeds 1 to 3), because at the typical corner the DAC settles within that time. The check therefore runs at ss_1v71_m40, where the DAC is slowest.

# Model sampling on a fast sine

The model holds the input where its track falls, clk_to_track_ns after the clk falling edge, less the switch's lag times the input's slope. Both the lag and the slope must therefore be right at that instant, which a DC input never tests. On a coherent 484.375 kHz sine of 1.18 V (31 cycles in 64 samples) the slope at a zero crossing is 3.59 mV/ns, so 1 ns of lag moves the held value by 1.5 LSB.

## Failure

The design review (Review of the drawn comparator, the model and the logic, H4) found the model's codes up to 4 LSB (tt_1v80_27) and 5 LSB (ss_1v71_m40) away from the transistors' on that sine, worst at the zero crossings. The row model_agreement holds DC inputs only and could not see it.

## Cause

There were two causes, one in the model's input and one in the switch's block run.

The testbench moved the sine every 100 ns, and every 1 ns only in the last 10 ns before each edge. The model took an update that came more than 10 ns after the previous one as a step of the input while tracking, which the plates settled from with the switch's time constant. The step at 10 ns before the edge was the sine's travel over the previous 90 ns, up to 0.32 V, and with a 3 to 4 ns time constant its remainder at the edge was up to about 10 mV, always behind the input. The review put the model's resulting lag at 4.96 ns (tt_1v80_27) and 6.28 ns (ss_1v71_m40).

The switch deck drove track from an ideal source and loaded the plates with plain capacitors of the DAC's value. In the converter the charge that follows the input flows through the DAC's bottom plates and their drivers to vref and vss, which adds to the tracking time constant, and track comes from the track-clock generator's own edge. The table gives the lag that each part added at tt_1v80_27, from model_fft runs on a copy of the working tree before commit 0611d6d (`signoff sim signoff/hydrotrim.toml model_fft --corner tt_1v80_27 --samples 0`, schematic blocks and the extracted comparator).

| Switch deck | switch_lag_ns | Switch deck CPU s |
|---|---|---|
| ideal track, plate capacitors (commit 4ab75e3) | 2.959 | 4.4 |
| track-clock generator, plate capacitors | 3.066 | 18.7 |
| track-clock generator, DAC with its drivers, comparator in reset | 3.762 | 60.5 |
| track-clock generator, DAC with its drivers | 3.758 | 37.2 |

## Fix

The model's input now carries its slope (vin_slope, in V/ns) with each update, and the model tracks the piecewise-linear input as a first-order lag, which is exact on every linear stretch. No update is taken for a step unless the testbench gives one. The testbench follows the sine with chords, every 100 ns and every 2 ns from 30 ns before each sampling edge to 6 ns after it. A 2 ns chord stays within 6 µV of the sine, and the 14 mV error of a 100 ns chord has decayed by more than 1000 times at the edge. The ramp and list modes still step once a period with no slope, and the logic benches leave vin_slope out, which holds it at 0.

The switch deck now drives track from ht_track_clock, with clk through 50 Ω and a reset pulse in each hold to start the next track phase, the logic's two track inputs (o21a and nor2b kit cells) and the wire estimates, and loads the plates with ht_cdac at rest behind the bench's vref network. The held error is taken against the input where track crosses half the supply, which is the instant the model samples. The comparator is left out, because its input in reset is 0.15 % of the plate and moved the lag by 0.004 ns for 40 % of the deck's CPU time. The step cap went from 0.5 ns to 2 ns, which changed the lag by less than 0.001 ns and halved the deck's CPU time.

Counted from the clk edge, the model's lag is then the switch deck's lag less the loop deck's clk_to_track_ns. The switch deck's own track edge came 0.39 ns after clk at tt_1v80_27, against 0.45 ns in the loop deck, whose track load is a 125 fF estimate.

## Results

| Figure | tt_1v80_27 | ss_1v71_m40 |
|---|---|---|
| switch_lag_ns, commit 4ab75e3 | 2.959 | 3.364 |
| switch_lag_ns, commit d869bb1 | 3.758 | 4.619 |
| clk_to_track_ns (loop deck) | 0.452 | 0.643 |
| block runs, CPU s, commit 4ab75e3 | 33.2 | 33.5 |
| block runs, CPU s, commit d869bb1 | 59.2 | 61.4 |

The figures before come from `signoff sim signoff/hydrotrim.toml model_fft --corner tt_1v80_27,ss_1v71_m40 --samples 0 -j 2` on commit 4ab75e3, and those after from the sine bench runs below. Every block is a schematic but the comparator, which is extracted. CPU seconds come from a machine shared with other runs, so they can be off by about 20 %.

The sine bench (benches/sine.py) converts samples 0, 1, 32 and 33 of the 64-sample record, at and just after the rising and falling zero crossings, after one settling conversion of sample 63, in a 5.4 µs whole-converter deck. The model converts the whole record with block figures from the same run. Both runs are on commit d869bb1: `signoff sim signoff/hydrotrim.toml sine --corner tt_1v80_27 --out build/sine` and the same command at ss_1v71_m40.

| Sample | Input (V) | Ideal | tt_1v80_27 transistors | tt_1v80_27 model | ss_1v71_m40 transistors | ss_1v71_m40 model |
|---|---|---|---|---|---|---|
| 0 | 0.00000 | 512 | 506 | 506 | 505 | 505 |
| 1 | 0.11566 | 561 | 566 | 566 | 567 | 567 |
| 32 | 0.00000 | 512 | 516 | 516 | 517 | 517 |
| 33 | -0.11566 | 462 | 457 | 457 | 456 | 456 |

model_sine_diff_lsb is 0 at both corners and register_upsets is 0. The runs took 563.5 CPU s (tt_1v80_27) and 605.4 CPU s (ss_1v71_m40), about 500 of them in the converter deck. The row model_sine_agreement holds the figure to 1 LSB at tt_1v80_27.

## Whole record

`make sine-sinad` converts all 64 samples at tt_1v80_27 and ss_1v71_m40 in four decks of 16 consecutive samples a corner, each after a settling conversion, two decks at a time, and prints the transistor and model codes side by side with the SINAD of each from a four-parameter sine fit (python/hydrotrim/spectrum.py).

It ran once on commit e8a09ef (the same bench and model as d869bb1), in 118 minutes with two decks at a time on a shared machine. Every deck reported register_upsets = 0.

| Figure | tt_1v80_27 | ss_1v71_m40 |
|---|---|---|
| transistor SINAD (dB) | 61.93 | 62.08 |
| model SINAD (dB) | 61.14 | 61.89 |
| largest code difference (LSB) | 1 | 1 |
| samples that differ by 1 LSB | 10 | 7 |
| CPU s, four decks with their block runs | 6861 | 7086 |

The transistors have no device noise in a transient, while the model adds the comparator's noise and kT/C noise, which can account for its lower SINAD. The 1 LSB differences come in both signs and at every level, near the zero crossings (samples 31 and 34 at tt_1v80_27) as well as near the peaks, so no lag is left that shows at this resolution.

| Sample | Input (V) | Ideal | tt_1v80_27 transistors | tt_1v80_27 model | ss_1v71_m40 transistors | ss_1v71_m40 model |
|---|---|---|---|---|---|---|
| 0 | 0.00000 | 512 | 506 | 506 | 505 | 505 |
| 1 | 0.11566 | 561 | 566 | 566 | 567 | 567 |
| 2 | -0.23021 | 413 | 408 | 408 | 407 | 407 |
| 3 | 0.34254 | 658 | 662 | 662 | 663 | 663 |
| 4 | -0.45157 | 319 | 314 | 314 | 313 | 313 |
| 5 | 0.55625 | 749 | 753 | 753 | 754 | 754 |
| 6 | -0.65557 | 232 | 227 | 227 | 226 | 227 |
| 7 | 0.74858 | 831 | 835 | 834 | 835 | 835 |
| 8 | -0.83439 | 155 | 151 | 152 | 151 | 151 |
| 9 | 0.91215 | 901 | 904 | 903 | 904 | 904 |
| 10 | -0.98113 | 93 | 90 | 90 | 89 | 89 |
| 11 | 1.04067 | 956 | 958 | 957 | 958 | 958 |
| 12 | -1.09018 | 46 | 44 | 44 | 44 | 44 |
| 13 | 1.12919 | 993 | 995 | 994 | 995 | 995 |
| 14 | -1.15733 | 18 | 16 | 17 | 16 | 16 |
| 15 | 1.17432 | 1013 | 1013 | 1013 | 1013 | 1013 |
| 16 | -1.18000 | 8 | 8 | 8 | 8 | 8 |
| 17 | 1.17432 | 1013 | 1012 | 1012 | 1012 | 1011 |
| 18 | -1.15733 | 18 | 18 | 19 | 19 | 19 |
| 19 | 1.12919 | 993 | 992 | 992 | 991 | 991 |
| 20 | -1.09018 | 46 | 48 | 48 | 49 | 49 |
| 21 | 1.04067 | 956 | 953 | 953 | 952 | 952 |
| 22 | -0.98113 | 93 | 95 | 95 | 96 | 96 |
| 23 | 0.91215 | 901 | 897 | 897 | 896 | 896 |
| 24 | -0.83439 | 155 | 159 | 159 | 160 | 160 |
| 25 | 0.74858 | 831 | 827 | 826 | 826 | 826 |
| 26 | -0.65557 | 232 | 236 | 236 | 237 | 237 |
| 27 | 0.55625 | 749 | 744 | 744 | 743 | 743 |
| 28 | -0.45157 | 319 | 323 | 323 | 324 | 324 |
| 29 | 0.34254 | 658 | 652 | 652 | 651 | 651 |
| 30 | -0.23021 | 413 | 418 | 418 | 419 | 419 |
| 31 | 0.11566 | 561 | 555 | 556 | 554 | 554 |
| 32 | 0.00000 | 512 | 516 | 516 | 517 | 517 |
| 33 | -0.11566 | 462 | 457 | 457 | 456 | 456 |
| 34 | 0.23021 | 610 | 615 | 614 | 616 | 615 |
| 35 | -0.34254 | 365 | 360 | 360 | 359 | 359 |
| 36 | 0.45157 | 704 | 709 | 709 | 710 | 709 |
| 37 | -0.55625 | 274 | 269 | 269 | 269 | 269 |
| 38 | 0.65557 | 791 | 795 | 795 | 796 | 796 |
| 39 | -0.74858 | 192 | 188 | 188 | 187 | 187 |
| 40 | 0.83439 | 868 | 871 | 871 | 872 | 871 |
| 41 | -0.91215 | 122 | 119 | 119 | 118 | 118 |
| 42 | 0.98113 | 930 | 933 | 933 | 933 | 933 |
| 43 | -1.04067 | 67 | 65 | 65 | 64 | 65 |
| 44 | 1.09018 | 977 | 978 | 978 | 979 | 979 |
| 45 | -1.12919 | 30 | 28 | 28 | 28 | 28 |
| 46 | 1.15733 | 1005 | 1006 | 1006 | 1006 | 1006 |
| 47 | -1.17432 | 10 | 10 | 10 | 10 | 10 |
| 48 | 1.18000 | 1015 | 1015 | 1015 | 1015 | 1014 |
| 49 | -1.17432 | 10 | 11 | 11 | 11 | 11 |
| 50 | 1.15733 | 1005 | 1004 | 1004 | 1004 | 1004 |
| 51 | -1.12919 | 30 | 31 | 31 | 31 | 31 |
| 52 | 1.09018 | 977 | 974 | 974 | 974 | 974 |
| 53 | -1.04067 | 67 | 70 | 70 | 70 | 70 |
| 54 | 0.98113 | 930 | 927 | 927 | 926 | 926 |
| 55 | -0.91215 | 122 | 125 | 125 | 126 | 126 |
| 56 | 0.83439 | 868 | 864 | 864 | 863 | 863 |
| 57 | -0.74858 | 192 | 196 | 196 | 197 | 197 |
| 58 | 0.65557 | 791 | 787 | 787 | 786 | 786 |
| 59 | -0.55625 | 274 | 278 | 278 | 279 | 279 |
| 60 | 0.45157 | 704 | 699 | 699 | 698 | 698 |
| 61 | -0.34254 | 365 | 370 | 370 | 371 | 371 |
| 62 | 0.23021 | 610 | 604 | 604 | 603 | 603 |
| 63 | -0.11566 | 462 | 467 | 467 | 468 | 468 |

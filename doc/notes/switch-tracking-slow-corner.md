# Sampling switch tracking at the slow corner

## What failed

model_fft at ss_1v71_m40 gave SNDR 48.5 and 49.9 dB and SFDR 49.2 and 50.4 dB on seeds 1 and 2 (commit c601ebd, schematic switches and DAC, extracted comparator), against the 57 dB of the row sndr. At tt_1v80_27 the same runs gave 58.1 and 58.3 dB, which meets the row but not the 59 dB stretch row, and at ff_1v89_85 60.3 and 60.4 dB.

The switch deck of model_fft drives both sampling switches with a full-scale differential sine near 490 kHz through 100 Ω, with the DAC plates as capacitors, and holds the plates for 250 ns after each 600 ns track phase, about as a conversion does. At ss_1v71_m40 the held value lagged the input by 5.5 to 9.8 ns, depending on the input level and on the direction in which the input moved, against 3.4 to 4.3 ns at tt_1v80_27. A lag that varies with the level is distortion. The model fits the held error with an offset, a cubic in the input and a lag that grows with the square of the input.

## Cause

The boot capacitor C1 was too small for the gate it drives. A side deck of the model_fft switch deck that also saves the booted gate, both plates of C1, the p-well and the gate of M9 (commit c2fd672, same switch as c601ebd, not kept) showed the following at the sampling instants.

| Figure | ss_1v71_m40 | tt_1v80_27 | ff_1v89_85 |
|---|---|---|---|
| Gate-source voltage of M3 (V) | 0.83 to 1.19 | 0.91 to 1.46 | 1.03 to 1.72 |
| Bottom plate of C1 against the input (mV) | -0.4 to 4.3 | -0.3 to 4.5 | -0.3 to 3.0 |
| p-well against the input (mV) | -3.7 to 10.3 | -2.4 to 5.6 | -1.7 to 3.4 |

The gate-source voltage always equals the voltage across C1 within 2 mV, and the bottom plate and the p-well follow the input within a few millivolts, so M4 and M5 are not what limits tracking. The voltage across C1 is. When track rises, C1 (53 fF) shares its charge with the gate of the 20 µm switch and its drivers. At ss_1v71_m40 the voltage fell from 1.71 V to 1.04 V when the input was near 0 V and to 0.87 V when it was near 1.0 V, because part of the gate's load is to ground. While the booted gate then sat well below vdd, M8 (whose gate is the booted gate) conducted from vdd into the top plate of C1 (390 nA 5 ns into the phase, 5 nA after 250 ns) and raised the voltage toward 1.18 V within the track phase. It stayed near 0.85 V in a track phase that began with the input high. The gate drive at a sampling instant therefore depended on the input at the start of track and on the path since, which is the memory the earlier runs saw. With an overdrive of a few hundred millivolts at -40 °C, the on-resistance of M3 followed it.

## Fix

C1 is drawn at 10 µm by 10 µm (206 fF at tt_1v80_27, from a side transient of the kit's cap_mim_m3_1, against 53 fF at 5 µm by 5 µm). The booted gate-source voltage then holds between 1.32 and 1.35 V at ss_1v71_m40 and between 1.33 and 1.43 V at tt_1v80_27. The top plate of C1 no longer drops far enough below vdd for M8 to matter at the cold corners. At ff_1v89_85, M8 still raises the gate during some track phases (1.34 to 1.67 V), but the overdrive is large there and the fit leaves 35 µV.

M7 is widened from 2.5 µm to 3.5 µm. With the larger C1, switch_stress at ff_1v89_85 rose from 1.91 V to 1.93 V, on trackd against the bottom plate of C1 at the sampling edge, when the plate dips to about -0.15 V. The same dip was there before, at the other sampling edge of the bench. The gate load of the wider M7 slows the rise of trackd, so trackd is lower when the dip comes, although the dip deepens to -0.16 V. A width of 4 µm or more moves the worst pair to track against the bottom plate at the rising edge.

The fit of the switch deck in model_fft at ss_1v71_m40 (commit e52e22a) now gives a lag of 3.36 ns that hardly moves with the level (-0.004 ns/V²), a cubic term of -2.6e-5 per V² and a residual of 0.5 µV, against 8.44 ns, -2.6 ns/V², 3.2e-3 per V² and 590 µV on commit c2fd672. A constant lag only shifts the phase of the sine.

The stronger gate drive also turns on M5, which ties the p-well to the input, harder. On the full-scale step during tracking in switch_settle the p-well then leads the top plate by 0.15 V at ss_1v71_m40 (0.045 V before), under the 0.25 V of the row well_forward. The switch power rises by less than 0.1 µW, because C1 is recharged only by the charge the gate takes from it. In the side deck, C1 is back within 1 mV of vdd at most 10.2 ns after a sampling edge at ss_1v71_m40 (3.8 ns before), well within the shortest hold.

## Attempts

Each figure below is a nominal run (`--samples 0`) of the schematic switches, DAC and clocks with the extracted comparator. SNDR, SFDR, DNL and INL come from the model.

| Attempt | Change | Commit | Corner | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|---|---|
| 0 | none | c2fd672 | ss_1v71_m40 | 49.87 | 50.33 | 0.13 | 1.38 |
| 0 | none | c2fd672 | tt_1v80_27 | 58.23 | 60.89 | 0.19 | 0.40 |
| 0 | none | c2fd672 | ff_1v89_85 | 60.31 | 66.08 | 0.19 | 0.34 |
| 1 | C1 5 µm to 10 µm square | cced99a | ss_1v71_m40 | 61.84 | 83.92 | 0.13 | 0.11 |
| 1 | C1 5 µm to 10 µm square | cced99a | tt_1v80_27 | 61.69 | 83.65 | 0.19 | 0.18 |
| 1 | C1 5 µm to 10 µm square | cced99a | ff_1v89_85 | 61.56 | 79.88 | 0.19 | 0.21 |
| 2 | M7 2.5 µm to 3.5 µm | e52e22a | ss_1v71_m40 | 61.83 | 83.13 | 0.13 | 0.11 |
| 2 | M7 2.5 µm to 3.5 µm | e52e22a | tt_1v80_27 | 61.69 | 83.70 | 0.19 | 0.18 |
| 2 | M7 2.5 µm to 3.5 µm | e52e22a | ff_1v89_85 | 61.56 | 79.85 | 0.19 | 0.21 |

The switch rows from switch_settle on the same commits:

| Attempt | Corner | switch_stress (V) | switch_settling (LSB) | hold_droop (µV) | well_forward (V) | Switch power (µW) |
|---|---|---|---|---|---|---|
| 0 | ss_1v71_m40 | 1.743 | 0.0026 | 92 | 0.045 | 0.41 |
| 0 | tt_1v80_27 | 1.821 | 0.0021 | 103 | 0.043 | 0.60 |
| 0 | ff_1v89_85 | 1.911 | 0.0021 | 58 | 0.038 | 0.96 |
| 1 | ss_1v71_m40 | 1.735 | 0.0004 | 89 | 0.145 | 0.47 |
| 1 | tt_1v80_27 | 1.838 | 0.0030 | 102 | 0.109 | 0.64 |
| 1 | ff_1v89_85 | 1.931 | 0.0047 | 57 | 0.062 | 1.04 |
| 2 | ss_1v71_m40 | 1.736 | 0.0004 | 89 | 0.146 | 0.47 |
| 2 | tt_1v80_27 | 1.828 | 0.0030 | 102 | 0.109 | 0.65 |
| 2 | ff_1v89_85 | 1.921 | 0.0047 | 57 | 0.063 | 1.05 |

On commit e52e22a, dac_settle at ff_1v89_85 gave a gain error of -0.095 % (M3 and the top-plate load are unchanged), and startup at ss_1v71_m40 gave no bad conversion.

The size of C1 was chosen with the side deck and with switch_settle's deck on netlist variants of commit c2fd672 (not kept). A larger C1 raises the gate drive further but brings the worst pair at ff_1v89_85 closer to 1.95 V.

| C1 | Gate-source voltage, ss_1v71_m40 (V) | Fitted lag, ss_1v71_m40 (ns) | Fit residual (µV) | switch_stress, ff_1v89_85 (V) |
|---|---|---|---|---|
| 5 µm | 0.83 to 1.19 | 8.44 | 590 | 1.911 |
| 8 µm | 1.17 to 1.22 | 3.71 | 3.2 | 1.925 |
| 10 µm | 1.32 to 1.35 | 3.36 | 0.6 | 1.931 |
| 12 µm | 1.42 to 1.45 | 3.22 | 0.4 | 1.936 |

## Mismatch seeds

`signoff sim signoff/hydrotrim.toml model_fft --corner ss_1v71_m40 --samples 20` on commit e52e22a gave SNDR between 61.71 and 61.84 dB, SFDR of at least 80.97 dB, DNL of at most 0.19 LSB and no missing code on 19 seeds (the same run on cced99a gave 61.71 to 61.85 dB). Seed 19 stopped in the comparator noise deck, which holds the comparator alone, before the switch deck ran. Its comparator trimmed to code 0 and took 18.4 ns to decide in the comparator deck, and the noise deck's measure found no fall of the latch node through 0.9 vdd within its 20 ns transient. The rows sndr, dnl and missing_codes therefore report no value at ss_1v71_m40 until that deck is fixed.

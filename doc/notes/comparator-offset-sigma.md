# Comparator offset against its input capacitance

## What failed

The offset before trim had a sigma of 7.1 mV at tt_1v80_27 and 6.8 mV at ss_1v71_m40 over the 20 seeds of the trim bench, against the 3.5 mV that a 4-sigma reach of 14 mV needs. These figures come from the schematic comparator with its first sizes.

## Cause

The kit models mismatch as a threshold shift of Avt/sqrt(W L mult) on each device, with Avt = 10.89 mV µm for pfet_01v8_lvt, 5.86 mV µm for pfet_01v8 and 3.36 mV µm for nfet_01v8. To find each group's share, a voltage source was placed in series with the gate of one device at a time, and the trip point at code 16 was bisected with 20 mV on that source (design runs at tt_1v80_27, no mismatch). Each share is that sensitivity times the device's sigma, summed in quadrature over the two sides.

| Group | First sizes, tt_1v80_27 (mV) | Final, tt_1v80_27 (mV) | Final, ss_1v71_m40 (mV) | Final, ff_1v89_85 (mV) |
|---|---|---|---|---|
| Preamplifier pair MINP, MINN | 7.70 | 5.45 | 5.45 | 5.44 |
| Latch input pair MLIP, MLIN | 2.18 | 0.84 | 0.50 | 1.24 |
| Cross-coupled pair and precharge | 0.23 | 0.09 | 0.05 | 0.23 |
| Integration capacitors MCDP, MCDN | 0.23 | 0.06 | 0.11 | 0.03 |
| Trim capacitors and switches | 0.03 | 0.02 | 0.02 | 0.02 |
| Sum in quadrature | 8.0 | 5.5 | 5.5 | 5.6 |

The pair's share follows its area alone, so it can only fall with a larger pair. The pair must be pfet_01v8_lvt, because pfet_01v8 needs about 1.15 V of gate drive at 1 µA (1.26 V at ss_1v71_m40) and leaves no headroom above the 0.6 V common mode. A larger pair loads the DAC top plates. In the reset state, which holds while the top plates sample and between decisions, the pair is off and its gate capacitance is about 2.2 fF/µm² plus overlap. The top-plate parasitic (switch, comparator input and wiring) stands in for the terminating capacitor of two units (30.25 fF at tt_1v80_27) and must stay within one unit (15.1 fF) of it. With the first sizes it was 30.2 fF (switch 11.2 fF, comparator 9.0 fF, wiring 10 fF), so the comparator input may grow by about 15 fF at most. A 3.5 mV sigma would need about 24 µm² per input device and about 55 fF of input capacitance, which moves the full-scale code by about 1.5 LSB.

## Fix

The pair is now W = 16 µm, L = 0.5 µm (8 µm² per device), which gives 20.6 fF of input capacitance at tt_1v80_27 (20.8 fF at ss_1v71_m40, 21.6 fF at ff_1v89_85). The top-plate parasitic rises to 41.8 fF, 11.6 fF above the two units. The DAC's bit weights then shrink by 0.075 %, which moves a full-scale code by 0.38 LSB. The larger preamplifier gain also cuts the latch pair's share. The trim bench over 20 seeds gave an offset sigma of 5.08 mV at tt_1v80_27, 5.26 mV at ss_1v71_m40 and 4.99 mV at ff_1v89_85 (schematic), close to the 5.5 mV sum of the shares. The offset_sigma row is therefore not met. It can't be met with a pfet_01v8_lvt pair inside the DAC gain rule, because sigma times the square root of the input capacitance is fixed by the device, and it stays in signoff/pending with these figures.

## Attempts

Every figure is the sigma of the offset before trim over the 20 seeds of the trim bench. The DAC gain is the dac_gain row at ff_1v89_85, where the top-plate load weighs most.

| Attempt | Comparator | tt_1v80_27 (mV) | ss_1v71_m40 (mV) | ff_1v89_85 (mV) | DAC gain, ff_1v89_85 |
|---|---|---|---|---|---|
| First sizes | schematic | 7.1 | 6.8 | not run | not run |
| Pair 16 µm by 0.5 µm | schematic | 5.08 | 5.26 | 4.99 | not run |
| Pair 16 µm by 0.5 µm (make layout at bf29c32) | extraction | 4.89 | 4.92 | 4.99 | -0.126 % with the 2.6 µm half unit |
| Pair 16 µm by 0.5 µm, tail stopped at the decision (caac229) | extraction | 5.17 | 5.16 | 5.45 | -0.095 % with the 2.98 µm half unit |
| Pair 16 µm by 0.5 µm, tail stopped, clkb and ready chain redrawn (CI run of 5013171) | extraction | 4.86 | 4.93 | 4.98 | -0.095 % |
| Pair 16 µm by 0.9 µm, n-well and dummies on vdd (09aadb4) | extraction | 4.38 | not run | not run | -0.108 % |

An 18 µm by 0.8 µm pair (d19975e) was drawn but not run, because its input capacitance was larger than that of the 16 µm by 0.9 µm pair, which already broke the dac_gain row. The tail stop added devices to the comparator, so every seed draws a different set of threshold shifts from the kit's mismatch model, and the change from 4.89 mV to 5.17 mV at tt_1v80_27 is within the spread of a sigma taken from 20 seeds (about 16 %). The 16 µm by 0.9 µm pair also lowered the trim reach at ss_1v71_m40 to 11.38 mV. The kept design is the fifth row, which moved devices in the extraction again, and offset_sigma stays in signoff/pending with 4.86 mV, 4.93 mV and 4.98 mV. trim_offset is met at every corner with it, with at most 0.92 mV, 0.83 mV and 1.23 mV left after trim.

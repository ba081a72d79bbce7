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

# DAC gain against the top-plate parasitic

## What failed

With the extracted comparator on the top plates, dac_settle gave gain_err8_pct = -0.126 % at ff_1v89_85 against the ±0.1 % of the row dac_gain, and -0.078 % at tt_1v80_27 and -0.063 % at ss_1v71_m40 (schematic DAC, commit 09262df). The reference energy at tt_1v80_27 was 19.97 pJ against 20 pJ, so a larger unit had no room.

## Cause

Each side holds 1022 half units (u) in its bit halves, and the MSB step is the vref half of bit 8 against the whole plate. The MSB step then falls short of vref 256/512 by about (Cp - 2u) / 1024u, where Cp is every capacitance on the plate outside the bit halves. Cp takes the place of the terminating capacitance, which is 2u.

The loads were measured one at a time by an AC analysis at 1 MHz with the plate at 0.6 V, in a side deck that used the dac_settle run's models (not kept). The comparator was driven on both inputs in opposite phase, as the DAC drives it, because about 4 fF of its input capacitance runs from one input to the other through the off input pair and counts twice in the differential step.

| Load per plate (fF) | tt_1v80_27 | ss_1v71_m40 | ff_1v89_85 |
|---|---|---|---|
| Comparator in reset, extracted | 30.5 | 35.6 | 29.7 |
| Sampling switch in hold | 11.2 | 11.8 | 10.4 |
| 2 µm NMOS that the bench used for the switch | 1.5 | 1.6 | 1.4 |
| Wire estimate | 10 | 10 | 10 |
| Half unit of 2.6 µm (u) | 15.1 | 18.0 | 12.5 |

The MIM capacitance moves by ±19 % over the corners, and the transistor and wiring parts of Cp hardly move. The fast corner has low capacitors, so there Cp is largest against u. The row is set by Cp/u at ff_1v89_85, and Cp/u must stay under 3.02 there.

The bench loaded the plates with a 2 µm NMOS in place of the converter's switch, which holds a 20 µm device in its own p-well. The switch adds about 9 fF more than that stand-in. A side deck of dac_settle with the switches on the DAC of commit 09262df gave -0.184 % at ff_1v89_85, so the converter's DAC was further from its ideal gain than the bench showed. dac_settle now samples its plates through two ht_sample_switch instances fed from the common mode (commit b4c98aa), and track starts low so that their boot capacitors charge first.

## Attempts

| Attempt | Change | Commit | Bench and corner | Result |
|---|---|---|---|---|
| 1 | Half unit 2.6 µm to 2.75 µm | 8ca717c, reverted | dac_settle with the 2 µm stand-in, ff_1v89_85 and tt_1v80_27 | gain -0.093 % at ff_1v89_85 and -0.050 % at tt_1v80_27, but 22.18 pJ of reference energy at tt_1v80_27 |
| 2 | Moved halves of bits 8 to 6 joined at reset, half unit 2.9 µm, bit-8 drivers 48 µm and 7.2 µm | 9ec9318 | dac_settle with the stand-in, all three corners | gain -0.027 %, -0.016 % and -0.064 % (tt, ss, ff), 19.12 pJ at tt_1v80_27 |
| 2, on the real switches | as attempt 2 | b4c98aa | dac_settle with the switches, ff_1v89_85 and tt_1v80_27 | gain -0.111 % at ff_1v89_85 and -0.074 % at tt_1v80_27, 19.20 pJ |
| 3 | Main switch M3 20 µm to 10 µm, for less junction capacitance | 5b0df7f, reverted | switch_settle, ff_1v89_85 and ss_1v71_m40 | switch_stress 2.05 V at ff_1v89_85 (limit 1.95 V), well_forward 0.197 V and 0.208 V. The gain in a side deck of dac_settle with the switches was -0.078 % at ff_1v89_85 |
| 4 | Bits 8 to 4 joined at reset, two fingers on every bottom-plate device of 4 µm or more, half unit 2.98 µm | 7401836 | dac_settle with the switches, all three corners | met, see below |

Attempt 1 shows that the unit alone can't close the row, because the reference energy grows with the unit (about 1.0 pJ per fF of u at tt_1v80_27). Attempt 3 shows that the switch can't shrink. The drop across a narrower switch on a full-scale step raises its gate against the top plate at ff_1v89_85 (design note on the boot capacitor bottom plate undershoot). The gain was therefore bought with reference energy saved at reset.

## Fix

After a conversion, every bit that stepped has its own vref half at vss and the other side's vss half at vref, and the reset returns both. Driving them straight back takes C vref² from vref for each such pair, which was more than half of the 19.97 pJ. For bits 8 to 4 the drivers are now split, so that at the falling edge of a step bit both drivers release their plates and an NMOS (8 µm at bit 8, halving per bit) joins the two plates. They settle near vref/2 in about 3 ns at tt_1v80_27. Two long inverters (L = 3 µm) delay the edge, and after about 10 ns the drivers take the plates the rest of the way, which halves the charge that vref delivers. The rising edge of a step goes through the same gates as before, so the DAC's step timing does not change. If a step bit falls before the delay has seen it rise, the share switch stays off and the drivers act as plain inverters.

Joining bits 8 to 4 and folding the wide drivers brought the reference energy to 18.48 pJ at tt_1v80_27 with the 2.9 µm unit (dac_settle with the switches). That room was spent on a 2.98 µm half unit (19.6 fF at tt_1v80_27). The bit-8 drivers stay 48 µm and 7.2 µm.

dac_settle (schematic DAC and switches, extracted comparator, commit 7401836, one run per corner):

| Figure | tt_1v80_27 | ss_1v71_m40 | ff_1v89_85 |
|---|---|---|---|
| gain_err8_pct | -0.060 | -0.029 | -0.095 |
| settle_ns | 3.91 | 9.77 | 2.22 |
| vref_energy_pj | 19.45 | 22.74 | 16.43 |
| dac_vdd_energy_pj | 2.34 | 1.83 | 7.47 |

At ss_1v89_m40 the MSB step settles in 9.75 ns, inside the 11 ns of the row dac_settling_crossing. dac_caps over 20 seeds at tt_1v80_27 gives 0.100 % for the 1-unit half and 0.0084 % for the 256-unit half. switch_settle is unchanged within its resolution (vmax_pair 1.82 V, 1.74 V and 1.91 V).

## Limits that remain

The margin at ff_1v89_85 is 0.005 %, about 0.8 fF of plate capacitance. Any growth of the comparator's input or of the plate wiring moves the row out again.

At the crossing ss_1v71_m40_rc_low (ss devices, 1.71 V, -40 C, low capacitors) the row is missed with -0.122 %, because the cold comparator's input is largest there while u is at its low corner. Cp/u is about 3.5 there, and meeting it would take a unit about 17 % larger, or about 22.7 pJ at tt_1v80_27. The other crossings give -0.095 % (ff_1v71_85), -0.028 % (ss_1v89_m40) and -0.010 % (ff_1v89_85_rc_high).

The DAC's vdd energy rose from 0.81 pJ to 2.34 pJ at tt_1v80_27, because dac_settle now also powers the switches and because the reset gates leak. At ff_1v89_85 the DAC alone draws 3.8 µA from vdd at rest, against 1.1 µA before.

The reset now has a phase in which bottom plates float and are joined. That departs from the plan's bottom-plate inverters, and the whole-converter benches have not been run with it.

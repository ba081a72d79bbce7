# Comparator power on the extraction

## What failed

The comparator_power row allows 15 µW at 11 decisions a microsecond with 1 mV of overdrive, reset included. The schematic drew 9.2 µW at tt_1v80_27. The first drawn comparator (make layout at bf29c32) drew 18.1 µW at tt_1v80_27, 13.1 µW at ss_1v71_m40 and 24.1 µW at ff_1v89_85 on its extraction (cmp_timing), so the row was missed at two corners.

## Cause

In that design the tail ran for the whole 20 ns of clk_comp high, and the about 43 fF of wiring on dip and din kept the pair out of triode until the end of the phase, so the tail's full current flowed the whole time. The other part is the charge of the clock and ready nets, which carry 12 to 38 fF of wiring each on the drawn comparator against a few femtofarads of gates.

## Fix

clkb is now the NAND of clk_comp and rdyb (MCKQ in parallel with MCKP, MCKM in series with MCKN). Once outp or outn rises, rdyb falls, clkb rises, MTAIL turns off and MRSP and MRSN clear dip and din. The ready chain's inverters went from L = 1 µm to L = 0.3 µm and the ready driver to half its width, because the long inverters drew 0.10 pC a cycle at tt_1v80_27 through their slow edges. The noise bench holds rdyb high, so that .noise sees the preamplifier running.

The stop alone brought ff_1v89_85 down to 17.0 µW. The rest came from the layout. A copy of the cmp_timing deck at ff_1v89_85 on that extraction, with a 0 V source in the vdd connection of each device group (a scratch deck, not kept), drew 0.82 pC a cycle:

| Group | Charge (pC) |
|---|---|
| Tail (MTAIL) | 0.30 |
| MCKQ and MD1P, charging clkb and rd1 at the decision | 0.17 |
| Latch cross-coupled pull-ups and output drivers (gates xp, xn) | 0.12 |
| Ready chain's second stage and driver | 0.09 |
| NOR pull-up, recharging rdyb at reset | 0.08 |
| Precharge and clock inverter (gate clk_comp) | 0.05 |

clkb carried 37.9 fF of wiring, and rdyb, rd1 and rd2 coupled to the next stage's net by 6.4 fF, 5.5 fF and 2.1 fF, because the chain's spines ran side by side at the edge of the cell. With every wiring capacitor on clkb, rdyb, rd1 and rd2 set to zero the same deck drew 0.54 pC (11.3 µW). Sizing alone did not reach the row: a latch input pair twice as wide saved 2 %, trim units half as wide 4.6 %, a tail twice as long 2 %, and the pair's body on vdd 4.3 %.

The layout script therefore draws clkb on one metal-4 spine outside the vss spine instead of a mirrored pair, places the ready chain (MD1, MD2, MRD) beside the NOR with short spines of its own, packs the chain's tracks next to the rows, and hands rdyb from its outer spine to a short one beside the NOR below the latch rows. Where clkb's track runs beside the dip and din track, it reaches 1 µm past that track on both sides, so the two sides see the same load. dip and din keep their wiring within 0.03 fF of the extraction of caac229, and every trim plate net within 0.01 fF. On the extraction of 4b3fb60 clkb carries 22.8 fF, rdyb 20.9 fF, rd1 6.2 fF and rd2 7.1 fF, and the couplings between the chain's stages are 1.2 fF, 1.9 fF and 1.0 fF.



## Attempts

Every figure is from `signoff sim signoff/hydrotrim.toml cmp_timing --corner C` on the comparator's extraction.

| Attempt | Commit | tt_1v80_27 (µW) | ss_1v71_m40 (µW) | ff_1v89_85 (µW) | ready_delay, ss_1v71_m40 (ns) | Cost elsewhere |
|---|---|---|---|---|---|---|
| First drawn comparator, tail on for the whole phase | bf29c32 | 18.1 | 13.1 | 24.1 | 6.23 | none |
| Tail stopped at the decision, ready chain at L = 0.3 µm | caac229 | 14.4 | 13.0 | 17.0 | 2.73 | none |
| As above, input pair 16 µm by 0.9 µm with its n-well and dummies on vdd | 09aadb4 | 13.8 | 12.0 | 16.3 | 2.74 | dac_gain -0.108 % at ff_1v89_85, trim_reach 11.38 mV at ss_1v71_m40 |
| clkb on one full spine and a short one across the latch rows | 977a431 | not run | not run | 16.56 | not run | none |
| Ready chain beside the NOR on its own spines | 51e55f0 | not run | not run | 15.27 | 1.69 | none |
| rdyb handed to a spine beside the NOR, chain tracks next to the rows, clkb's spine outside vss | a8ec37c | not run | not run | 14.43 | not run | tp3 and tn3 0.3 fF heavier |
| As above, with the other centred spines in their old places | 4b3fb60 | 12.09 | 10.88 | 14.37 | 1.55 | none |

The third attempt was not kept, because it breaks two rows that the second one meets. The last one is the drawn comparator, and comparator_power is met at the three corners.

# Clock bench loses conversions at ff_1v89_85 and ss_1v71_m40

## What failed

benches/clocks.sp runs the loop clock, the track-clock generator and the logic's kit cells, with a comparator stand-in made of delay cells. At tt_1v80_27 it printed 11 comparator cycles in each conversion and the three codes. At ff_1v89_85 the conversion that follows the injected short clock took 31 cycles, and at ss_1v71_m40 no conversion ended (56 cycles in every period, three wrong codes). The whole-converter benches give 11 cycles at every corner, so the blocks were suspect only through this bench.

## Cause

There were two faults, both in the bench.

At ff_1v89_85 the simulator was at fault. The deck ran at ngspice's default reltol of 1e-3, and one time step of 0.27 ns, with no clock edge in it and the logic's reset high, cleared done, lsb_decided and dn0 and flipped the slave latch of the track-clock generator at once. The armed latch then missed the valid cycle, so track never rose. The note on whole-converter transient tolerance describes the same flip-flop glitch at this reltol.

At ss_1v71_m40 the stand-in was at fault. It made ready two delay cells after the decision, and at ss_1v71_m40 these cells are fast enough that outp led ready by only 0.3 ns. The SAR flip-flops missed the setup time at every decision, so neither dp8 nor dn8 was ever set and the loop repeated the MSB decision until the next sampling edge. The comparator itself delays ready by at least 1 ns for this reason.

## Fix

The deck now sets reltol=1e-5, with KLU and bypass as in the kit notes, and the stand-in puts four delay cells between the decision and ready. The bench prints outp_to_ready_ns, the setup lead at the first decision: 0.86 ns at ss_1v71_m40 and 1.12 ns at ff_1v89_85. Both corners then give 11 cycles in every conversion and the three codes. The tighter tolerance costs about 16 CPU minutes a corner, against about 4 before, so the bench runs from `make clocks` and `make crossings` and not in CI.

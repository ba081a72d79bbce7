# Extra comparator cycles in one conversion at typical

## What failed

The adc bench at tt_1v80_27 counted 16 comparator cycles in one of its 32 conversions (input -108.98 mV, code 465, which was right), so the row cycles_max (exactly 11) missed. It showed in `signoff sim` of the adc bench on commit d85fd96 and again in the clean-clone CI run of commit bb655f1, both with the 10 µm boot capacitor in the sampling switches. The CI run of commit 348a04a, with the 5 µm boot capacitor, counted 11 cycles in every conversion, and so did ss_1v71_m40 and ff_1v89_85 on the new switch.

## What is known

The saved vectors of that deck (clk_comp, track, eoc and data) show 16 clk_comp pulses about 22 ns apart, each high for 8 to 11 ns as in the other conversions, so no decision was slow. data changed 320 ns after the sampling edge, after the fifteenth ready, and eoc and track rose on the sixteenth. The SAR registers therefore took 15 ready edges for 10 decisions, and five ready edges moved no bit. track stayed below 15 mV throughout, so the registers were not reset by it.

A two-conversion deck with the same two inputs in a row (code 513, then the failing input, same corner and simulator settings) gave 11 cycles, with every residue at least 1.17 mV from the comparator's trip point and dp and dn set one bit per ready edge. The event depends on what the deck ran before it.

## Cause

The simulator option `bypass=1` cleared the registers. The adc deck at tt_1v80_27, rerun with every dp and dn, done, ready and reset saved (`signoff sim signoff/hydrotrim.toml adc --corner tt_1v80_27,ss_1v71_m40,ff_1v89_85` on commit 701a229, bypass still on), printed six register upsets at once: dn1, dn2, dp3, dn4, dp5 and dp7 fell at 26,981.4 ns, 2.6 ns into a decision, with clk_comp high, ready low and track at 0 V, so no edge of the logic explains them. The SAR then decided five bits again, and the conversion of 465 took 16 cycles with the right code. `make adc-typ` on commit e5ac945, the same 32 inputs without bypass in eight decks of four, gave 11 cycles in every conversion, the same codes and no register upset. With bypass, ngspice skips evaluating a device whose terminal voltages moved less than its tolerances since the last iteration and reuses its last currents. How that let six flip-flops fall at once was not traced further.

## Fix

No deck that holds a latch or a flip-flop sets bypass: the converter decks in python/hydrotrim/converter.py, the loop, switch and DAC decks in python/hydrotrim/blocks.py, and benches/clocks.sp all set `bypass=0`. Every whole-converter bench (adc, metastable, startup, shortclock and sine) now saves the registers and prints `register_upsets`, the number of dp, dn, done, data or eoc changes more than 5 ns after every edge that may move them (ready for a set, track or reset for a clear, done for data, ready, track, done or reset for eoc). Each has a row with a limit of 0 at every corner where the bench runs.

## Before and after

The adc bench with bypass ran as `signoff sim signoff/hydrotrim.toml adc metastable startup shortclock --corner tt_1v80_27,ss_1v71_m40,ff_1v89_85 -j 6` on commit 701a229. The runs without it are the clean-clone CI run of commit 182a056. Both simulate the schematic blocks with the extracted comparator and the logic's kit cells, and both ran on a machine shared with other work, so the CPU seconds are a guide only.

| Corner | Codes | Cycles, most | Register upsets | Power (µW) | data before eoc (ns) | CPU s |
|---|---|---|---|---|---|---|
| tt_1v80_27, bypass | 32 right | 16 | 6 | 43.789 | 21.856 | 2,411 |
| tt_1v80_27, no bypass | the same 32 | 11 | 0 | 43.355 | 21.852 | 2,911 |
| ss_1v71_m40, bypass | 32 right | 11 | 0 | 42.781 | 32.520 | 2,586 |
| ss_1v71_m40, no bypass | the same 32 | 11 | 0 | 42.780 | 32.522 | 3,150 |
| ff_1v89_85, bypass | worst error 1 LSB | 11 | 0 | 54.807 | 15.867 | 2,330 |
| ff_1v89_85, no bypass | the same 32 | 11 | 0 | 54.810 | 15.874 | 2,745 |

The five extra comparator cycles at tt_1v80_27 cost 0.43 µW of the average. The startup and shortclock benches gave the same codes, eoc edges and track phases with and without bypass and no upset at any corner, for 1.1 to 1.5 times the CPU time. The metastable search changed between the two runs, so only its figures can be compared: every LSB decision resolved, and the track phases agree within 0.25 ns.

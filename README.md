# hydrotrim

hydrotrim is a 10-bit, 1 MS/s asynchronous SAR ADC hard macro for the sky130A 1.8 V devices. Two bootstrapped switches sample a differential input on the top plates of a split binary capacitor DAC, a two-stage dynamic comparator makes ten decisions timed by its own loop clock, and a self-timed track-clock generator starts tracking only after the conversion has ended. The only clock is the 1 MHz clk input, whose falling edge samples. A slow, near-metastable LSB decision therefore borrows time from the next track phase instead of losing the bit. The comparator offset is trimmed once on the production tester through five trim pins.

Every analog block is an xschem schematic, and the conversion logic is synthesized to sky130_fd_sc_hd cells that run at transistor level in every whole-converter transient. The comparator is also drawn, by one Magic script, and its extraction (capacitance only) takes the place of its schematic in every converter and comparator bench. The other blocks are still simulated as schematics with estimated wire loads.

## Block diagram

```
                        vref          trim[4:0]
                         |                |
 vinp -->[ht_sample_switch]-- top_p -->+---------+    +---------------+  outp
                                       | ht_cdac |--->| ht_comparator |--------------+
 vinn -->[ht_sample_switch]-- top_n -->+---------+    +---------------+  ready       |
            ^ track                        ^ dp, dn           ^ clk_comp            v
            |                              |                  |             +--------------+
   +----------------+                      +------------------|-------------| ht_sar_logic |--> data[9:0]
   | ht_track_clock |<-- clk, rst_n                           |             +--------------+--> eoc
   +----------------+<-- done, ready, clk_comp        +---------------+            |
            | track, stop --------------------------->| ht_loop_clock |<-- ready   | done
                                                      +---------------+
```

| Block | Cell | Source |
|---|---|---|
| Sampling switch, one per input | ht_sample_switch | xschem/ht_sample_switch.sch |
| Capacitor DAC | ht_cdac | xschem/ht_cdac.sch, typed out by xschem/gen_cdac.py |
| Comparator with trim bank | ht_comparator | xschem/ht_comparator.sch, drawn by layout/ht_comparator.tcl |
| Loop clock | ht_loop_clock | xschem/ht_loop_clock.sch |
| Track-clock generator | ht_track_clock | xschem/ht_track_clock.sch |
| Conversion logic | ht_sar_logic | rtl/ht_sar_logic.sv, synthesized by flow/synth.tcl, placed and routed by flow/flow.sh |
| Real-number model | ht_converter_model | model/ht_analog_model.sv around rtl/ht_sar_logic.sv |
| Top level | hydrotrim | spice/hydrotrim.spice |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V core supply and ground |
| vref | supply | 1.2 V reference, used by the DAC only |
| vinp, vinn | analog input | 0.6 V common mode (within 50 mV), each pin 0 V to 1.2 V, full scale ±1.2 V differential |
| clk | input | 1 MHz, the falling edge samples, high for at least 200 ns before it |
| rst_n | input | active low, stops the loop, opens the switches and clears data and eoc |
| trim[4:0] | input | static comparator trim code, 16 at mid-range; the offset, V(vinp) - V(vinn) at the 511/512 transition, rises with the code |
| data[9:0] | output | offset binary code, held until the next conversion's code is loaded |
| eoc | output | rises when data[9:0] holds a new code, 15.9 ns or more after data settles (at ff_1v89_85, adc bench in the CI run, extracted comparator), falls at the next sampling edge |

The ideal code is floor(1024 (V(vinp) - V(vinn) + 1.2 V) / 2.4 V), clipped to 0 and 1023, so 1 LSB is 2.344 mV. Every DC figure below is held against this ideal code, so gain and offset errors count.

## Operation

While track is high, both switches follow the inputs and the SAR state is held in reset. The clk falling edge drops track, and the loop clock then raises clk_comp for the first decision, which compares the sampled inputs with no DAC step. Each ready pulse of the comparator clocks the SAR registers, which lower the higher side and raise the lower side of the DAC by the same step, so the comparator stays at the input common mode. The tenth decision sets the internal done flag and loads data[9:0]. The next comparator cycle is the valid cycle: its ready raises eoc and track, and tracking starts. With the extracted comparator a conversion takes about 235 ns at tt_1v80_27 and 345 ns at ss_1v71_m40, which leaves about 765 ns and 655 ns of tracking at 1 MS/s (metastable bench in the CI run).

A clk falling edge that arrives while track is low is ignored. The conversion in progress finishes and the next falling edge samples, so eoc skips one period and no code is corrupted.

After rst_n rises, track stays low until the first clk rising edge, so the boot capacitors of the switches are charged before the first tracking phase. The first sampling edge must come at least 200 ns after that rising edge, which a 1 MHz clock with a duty cycle of 20 % or more gives, and vref must then be within 0.05 % (0.6 mV) of its final value, because the DAC takes its full scale from vref at every decision.

## Trim on the tester

The trim search is python/hydrotrim/trim.py. You short vinp to vinn at the common mode, and set trim[4:0] one bit at a time from the MSB down. A bit is kept when the first decision of a conversion (data[9]) is 1 with that bit set, because a 1 means the comparator still sees a positive input and the code must rise. The offset is V(vinp) - V(vinn) at the comparator's trip point, and trim code 0 gives its most negative value. `make trim CORNER=ss_1v71_m40 SEED=7` runs the search on one mismatch seed and prints the offset before and after the trim and the chosen code.

The search leaves a part whose offset lies within the trim reach less than one step (at most 1.29 mV) below zero, so the part misses the 1.5 mV of trim_offset only when its offset lies more than 1.5 mV beyond the reach. Normal tails of the offset before trim, with the sigma of the 20 seeds and the mismatch-free trip points of trim_steps in the CI run of commit 182a056 (extracted comparator), give the expected share of such parts (`trim.untrimmable_share`). These are estimates, not simulated yields:

| Corner | Offset sigma (mV) | Reach down and up (mV) | Beyond the reach | Above 1.5 mV after trim |
|---|---|---|---|---|
| tt_1v80_27 | 4.45 | 16.78, 15.72 | 0.026 % | 0.007 % |
| ss_1v71_m40 | 4.49 | 13.47, 12.61 | 0.37 % | 0.12 % |
| ff_1v89_85 | 4.59 | 20.43, 19.14 | 0.002 % | 0.0004 % |

Twenty seeds give the sigma to within about 16 %. The draws of the CI run of commit e5211d2, made with the whole DAC cell in the trim deck, gave 4.86 to 4.99 mV and 0.32 % above 1.5 mV at ss_1v71_m40 (design note on the trim reach at the slow corner).

## Results

doc/datasheet.md gives the converter's figures for a user, and doc/datasheet_table.md every row of the specification with its minimum, typical and maximum over the corners and seeds. Both come from `signoff run` as .ci/run ran it on a clean clone of commit 182a056 on 2026-12-26, whose benches simulate the comparator's extraction (capacitance only) with the other blocks and the logic's kit cells as schematics and the top level's estimated wire loads. signoff prints such runs as "on the schematic", because the DAC in them has no layout. The model rows come from the real-number model with its figures from block runs at the same corner and seed. No deck that holds a latch or a flip-flop sets the simulator's bypass option, which once cleared six SAR registers in mid-decision (design note on extra comparator cycles in one conversion at typical).

The run ended SIGNOFF OPEN for hydrotrim and SIGNOFF PASS for the comparator's own configuration. These rows are met at every corner: the DC error (1 LSB at most), power (43.4 µW at tt_1v80_27, with the logic's kit cells simulated without junction or wiring capacitance), exactly 11 comparator cycles in every conversion, no register upset in any whole-converter bench, the near-metastable LSB and the track phase after it (655 ns at least), start-up, the short clock, data before eoc (15.9 ns at least), the trim offset after the search (1.16 mV at most over 60 seeds), every trim step (1.29 mV at most), the comparator's power, noise and ready delay, the switch and DAC rows, the model's SNDR (61.54 dB at least over 60 seeds), DNL (0.25 LSB at most) and missing codes (none), the model's agreement with the transistor codes on the 32 DC inputs (1 LSB at most) and on four samples of a 484.375 kHz sine (0 LSB at tt_1v80_27), and the logic bench, reset test, slack (0.300 ns setup and 0.308 ns hold at least) and routing. signoff/pending lists what is not met: the offset sigma before trim (4.45 to 4.59 mV against 3.5 mV), the trim reach at ss_1v71_m40 (12.61 mV against 14 mV), and, outside the rows, the DAC gain at one crossing and the CPU aim. Each has its design note.

The comparator layout passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in LVS. It is 57.5 µm by 150.2 µm, and its extraction holds about 734 fF of wiring. The step of the trim spreads 1.5 times over the corners, so the reach at ss_1v71_m40 stays under 14 mV while the largest step meets 1.35 mV (design notes on the trim weight on the extracted comparator and on the trim reach at the slow corner). The offset sigma stays near 5 mV, because the input pair can't grow further without loading the DAC top plates beyond the two units that they stand in for (design note on the comparator offset).

The sampling switch's boot capacitor is 10 µm by 10 µm. With the first 5 µm capacitor the booted gate-source voltage fell with the input, the held value lagged a 490 kHz sine by 5.5 to 9.8 ns at ss_1v71_m40, and the model's SNDR there was 48.5 to 49.9 dB (design note on the switch tracking at the slow corner).

An earlier run of `make dac-sigma` (schematic, 20 seeds) printed these relative sigmas for the bit halves in percent, against the kit's matching law for the unit's area. They are for the former 2.6 µm half unit. The 2.98 µm half unit gives 0.100 % and 0.0084 % for bits 0 and 8 (dac_caps in the CI run above):

| Bit | Units | Sigma (%) | Area law (%) |
|---|---|---|---|
| 8 | 256 | 0.0119 | 0.0107 |
| 7 | 128 | 0.0136 | 0.0151 |
| 6 | 64 | 0.0210 | 0.0214 |
| 5 | 32 | 0.0244 | 0.0302 |
| 4 | 16 | 0.0411 | 0.0427 |
| 3 | 8 | 0.0634 | 0.0604 |
| 2 | 4 | 0.0768 | 0.0855 |
| 1 | 2 | 0.1183 | 0.1209 |
| 0 | 1 | 0.1484 | 0.1709 |

`make shortclock-sweep` put the early clk falling edge 10, 65, 120, 175 and 230 ns after a sampling edge at ss_1v71_m40, where a conversion takes about 290 ns. Each time the edge was ignored, eoc skipped one period, the two conversions after it read 319 and 831 for inputs of -0.45 V and +0.75 V (ideal 320 and 832, both inputs on a code boundary), and the track phase before the next sampling edges was 711 ns. That run was made on commit fe6907e, before the comparator's resizing and drawing and before the switch's new release circuit, with 266 to 313 CPU seconds per place.

Every row that is not met stands in signoff/pending with its figure and reason, and `make check` prints that list.

## CPU time

Most transistors of the whole-converter transient are in the logic's kit cells. Every whole-converter deck runs at reltol 2e-5 with trtol 20, a 2 ns step cap and KLU, without bypass, and a bench's decks run one after another (design notes on transient tolerance, on CI CPU time and on extra comparator cycles). The adc bench converts its 32 codes in one deck after one settling conversion. The clean-clone CI run of commit 182a056 printed these CPU times (`cpu_s` of each command bench, one ngspice thread per run, up to eight benches at once on 8 cores):

| Bench | Runs per corner | tt_1v80_27 | ss_1v71_m40 | ff_1v89_85 | CPU min |
|---|---|---|---|---|---|
| adc | one deck, a settling conversion and 32 codes, then the model's block runs | 48.5 | 52.5 | 45.8 | 146.8 |
| metastable | trip deck, then 4 to 5 runs of one period aimed from the decision times | 7.2 | 7.6 | 8.4 | 23.2 |
| startup | 5.8 µs | 5.1 | 5.4 | 4.5 | 15.0 |
| shortclock | 3.8 µs | 5.3 | 5.6 | 4.5 | 15.4 |
| sine | 5.4 µs, four zero-crossing samples and a settling conversion, then the model's block runs, tt_1v80_27 only | 9.2 | | | 9.2 |
| trim | 20 seeds of the trim search, offset and drift, on the plate capacitance | 3.8 | 4.3 | 4.1 | 12.2 |
| trim_steps | every code's trip point and two common modes, on the plate capacitance | 1.3 | 1.3 | 1.3 | 4.0 |
| model_fft | corner figures once, then 20 seeds of about 7 CPU seconds of block runs and 6 of Icarus, and the nominal circuit at tt_1v80_27 | 6.2 | 5.5 | 5.4 | 17.1 |
| flow | once, the stock flow and a timing session for each Liberty corner | 1.1 | | | 1.1 |
| logic | once, two Icarus benches | 0.0 | | | 0.0 |
| plain decks (cmp_timing, noise, dac_caps, dac_settle, switch_settle, cmp_trip) and the faults | | | | | not printed |

.ci/run printed a total of 256.6 CPU minutes for every process that it started (244.0 of them printed by the benches above), and it ran for 56 minutes on 8 cores. That is within the 260 CPU minutes that leave room for the drawn DAC under the plan's bound of 300, but over its aim of 240, and a 2-core machine would need at least 128 minutes, over CI's 120. The item ci_cpu in signoff/pending says so. A second clean-clone run, of commit 307522b, which only moves the model's figure entries into shared functions, printed 269.3 (adc 155.5 against 146.8), so the total moves by about 5 % from run to run and can pass 260. A trial run of commit cb0ac59 without the sine bench, the plate-capacitance trim decks and the last metastable search printed 312.2, on a machine shared with other runs. The cuts and their before and after figures are in the design note on CI CPU time.

## Using it

You need ngspice, xschem, Yosys with read_slang, Magic, KLayout, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Python 3 with numpy and pytest, the sky130A kit under PDK_ROOT (default /opt/pdk), and the `signoff` command. `make plots` also needs matplotlib, which CI does not use. `signoff` is the project's sign-off tool. It runs the benches at every corner, holds each figure to the specification's limits and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists every schematic into build/xschem, synthesizes the logic and writes its cell netlist |
| `make adc-typ` | converts the 32 DC inputs at tt_1v80_27 in eight decks of four, four at a time, and prints each deck's inputs, codes, errors and cycles as it ends |
| `make trim CORNER=ss_1v71_m40 SEED=7` | trims one mismatch seed at one corner |
| `make dac-sigma` | runs the DAC over 20 mismatch seeds and prints each bit's relative sigma |
| `make cputime` | times the two-conversion run at tt_1v80_27 and ss_1v71_m40 |
| `make layout` | draws the comparator with Magic into build/layout/ht_comparator.gds (`make` does it too) |
| `make tolerance-case` | converts code 513 twice with the converter's simulator settings |
| `make shortclock-sweep` | puts an early clk falling edge at five places across a conversion at ss_1v71_m40 |
| `make clocks CORNER=...` | runs the loop clock and track-clock bench at one corner of benches/crossings.toml |
| `make crossings` | runs the switch, DAC, comparator and clock benches at the five crossings of supply, temperature and passives |
| `make model-fft` | runs the real-number model at tt_1v80_27 with its block runs and prints SNDR, SFDR, DNL and INL |
| `make sine-sinad` | converts the 64 samples of the sine bench on transistors and in the model at tt_1v80_27 and ss_1v71_m40 and prints both codes and the SINAD of each |
| `make model-fft-half-delay` | runs the model at ss_1v71_m40 on a copy whose loop clock gives the DAC half its delay |
| `make model-fault` | runs the model's one-seed typical row on a copy with the planted DAC fault |
| `make flow` | places and routes the conversion logic with the stock OpenROAD flow and times it at the slow and fast Liberty corners |
| `make routed-adc` | converts the 32 DC inputs at tt_1v80_27 with the routed logic and its wiring |
| `make plots RUN=build/signoff/hydrotrim` | draws the datasheet's plots and tables from a run folder |
| `make test` | runs the unit tests |
| `make check` | runs the unit tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |

Start with `make adc-typ`, then run `make check`, which is also what CI runs (.ci/run).

## Benches

| Bench | Kind | Runs in | What it shows |
|---|---|---|---|
| adc | whole converter, one deck (eight decks of four in `make adc-typ`) | CI, every corner | 32 DC codes, power, comparator cycles, data settled before eoc, register upsets |
| metastable | whole converter | CI, every corner | an LSB decision within 16 µV of its trip point resolves, the track phase after it, and register upsets |
| startup | whole converter | CI, every corner | conversions after a supply ramp and reset release, and register upsets |
| shortclock | whole converter | CI, every corner, `make shortclock-sweep` | an early clk falling edge during a conversion, and register upsets |
| tolerance | whole converter | `make tolerance-case` | the simulator settings on a code that looser settings got wrong |
| cputime | whole converter | `make cputime` | CPU time of two conversions |
| trim | comparator on the DAC's plate capacitance | CI, 20 seeds at every corner | the tester's trim search, offset before and after, drift of a 27 C trim |
| trim_steps | comparator on the DAC's plate capacitance | CI, every corner, `make crossings` | every trim step, the reach and the offset over common mode, without mismatch |
| cmp_timing | comparator | CI, every corner, `make crossings` | power, ready delay, input capacitance |
| noise | comparator | CI, every corner | input-referred noise from .noise |
| cmp_trip | comparator | CI, signoff/ht_comparator.toml | offset at trim code 16 on the drawn comparator |
| dac_caps | DAC | CI, 20 seeds | capacitance of every bit half |
| dac_settle | DAC with its drivers and the comparator | CI, every corner | step settling, gain and reference energy |
| switch_settle | sampling switches into the DAC | CI, every corner | settling, device stress, hold droop and well bias |
| clocks | loop clock, track-clock generator and logic | `make clocks`, `make crossings` | loop step, clk to track and track phase against the plan's budgets |
| sine | whole converter, then every analog block and the model | CI at tt_1v80_27, `make sine-sinad` | four samples of a 484.375 kHz sine at its zero crossings on transistors against the model, and register upsets |
| model_fft | every analog block, then the real-number model | CI, 20 seeds at every corner, and the nominal circuit at tt_1v80_27 | DAC weights, comparator offset, noise and timing, the switch's tracking error, then SNDR and SFDR on a sine near 490 kHz and DNL, INL and missing codes on a ramp |
| logic | conversion logic around the model, Icarus | CI, once | self-checking bench with clk falls and resets injected in every state, and the reset test |
| flow | conversion logic, OpenROAD | CI, once | routing violations, setup and hold slack at the slow and fast Liberty corners, unconstrained endpoints |

## Deviations from the architecture

| Item | Architecture | This design | Reason |
|---|---|---|---|
| Trim bank | capacitors on the latch nodes | capacitors on the preamplifier outputs, idle plates driven to vss | The trim step spread by almost five times over the corners on the latch nodes (design note on the comparator trim node), and a floating idle plate lost most of the unit's weight to its own wiring on the drawn comparator (design note on the trim weight on the extracted comparator). |
| Estimated wire loads | leave the top level once the comparator is drawn | the loads of the runs between blocks stay | The comparator's extraction holds only the wiring inside its cell, and the top level is not drawn. |
| eoc | two clock-to-Q delays after the LSB decision | raised by the valid cycle's ready | data[9:0] is then settled well before eoc rises. |
| Terminating capacitor | the remainder of one LSB | none | The switch junctions, the comparator input and the wiring supply it. At ff_1v89_85 they are about 0.97 units more than the two units that they replace, and the half unit is 2.98 µm so that this stays under the one unit that the row dac_gain allows. |
| DAC reset | bottom-plate inverters between vref and vss | for bits 8 to 4, the two halves that a step moved are joined for about 10 ns before the inverters return them | This halves the reset's charge from vref, which paid for the larger unit (design note on the DAC gain against the top-plate parasitic). |
| Model's block runs | the DAC step with the comparator as its load, the comparator with the DAC | the DAC deck loads the plates with the comparator's input capacitance measured in the same run (about 30.5 fF at tt_1v80_27), and the comparator deck, like the trim and trim_steps decks, loads each input with 15.4 pF, as the noise and cmp_timing decks do | The extracted comparator on the DAC deck cost about 7 CPU seconds a seed and moved the weights by 15 µV against a 30 fF capacitor, and the whole DAC made each decision about three times dearer, in benches that run 60 times in CI. trim_steps gave all 32 trip points unchanged on the capacitor (design note on CI CPU time). |
| Logic timing | registers clocked at the shortest loop step of ff_1v89_85 | 10.719 ns from the clock bench, whose comparator stand-in decides in 1.93 ns | The extracted comparator decides in a median of 7.5 ns there, so the converter's loop step is longer and the timing is conservative (doc/logic.md). |

## Design notes

doc/datasheet.md is the user's datasheet. doc/model.md describes the real-number model and where each of its figures comes from, and doc/logic.md the logic's constraints, bench and flow. doc/design_review.rst holds the review of the plan and the run that covers each finding. doc/notes/ holds one note for each design failure met so far, with its cause and fix.

# Conversion logic

ht_sar_logic (rtl/ht_sar_logic.sv) is built in two ways. flow/synth.tcl maps it to sky130_fd_sc_hd cells for the transistor benches, and the kit's stock OpenROAD flow places and routes it, so that its timing can be checked at the slow and fast Liberty corners. The self-checking Icarus bench runs the RTL around the real-number model of the analog blocks (model/).

## Place and route

`make flow` runs benches/flow.py, which calls flow/flow.sh. The script runs the stock flow with flow/orfs/config.mk in build/flow, with both Liberty corners loaded for repair (ss_100C_1v60 and ff_n40C_1v95) and a hold margin of 0.1 ns. It then times the routed block with its extracted wiring (6_final.spef) in one OpenROAD session per Liberty corner (flow/timing.tcl), and prints the worst setup and hold slack, the router's violations and the number of unconstrained endpoints. The flow leaves out the cells that the transistor netlist cannot take, as flow/synth.tcl does.

The constraints are in flow/ht_sar_logic.sdc:

| Item | Constraint |
|---|---|
| ready | clock of 10.719 ns, the shortest interval between ready edges in `make clocks CORNER=ff_1v89_85` (clock bench with its comparator stand-in, schematic, commit 17e4651) |
| lsb_decided, done | clocks generated from ready on the register outputs, created once the tree is built |
| data | setup checked against the ready edge that launches lsb_bit, because done follows that edge by two clock-to-Q delays |
| outp | input delay against ready from the metastable bench (CI run of 348a04a): lead 1.798 ns and hold 1.748 ns at ss_1v71_m40, timed with the slow Liberty; lead 1.052 ns and hold 0.916 ns at ff_1v89_85, timed with the fast Liberty |
| track | at most 1.2 ns to every reset pin, no removal check |
| rst_n | at most one loop step to every reset pin, no removal check |
| dp, dn | settled within 3 ns of ready |
| data | settled 2 ns before the next ready edge |
| done | settled within 8.79 ns of ready, before the next clk_comp |
| Derate | 5 %, early and late, on cells and nets |

The stand-in decides in 1.93 ns from clk_comp, and the extracted comparator in a median of 7.5 ns at ff_1v89_85 (metastable bench, CI run of 348a04a), so the loop steps of the whole converter are longer than the 10.719 ns that the logic is timed at.

The flow bench on commit 5a64830 gave these figures (schematic-level timing of the routed block, wiring from the flow's own extraction):

| Liberty corner | Converter corner of the outp figures | Setup slack (ns) | Hold slack (ns) | Unconstrained endpoints |
|---|---|---|---|---|
| ss_100C_1v60 | ss_1v71_m40 | 0.592 | 0.941 | 0 |
| ff_n40C_1v95 | ff_1v89_85 | 0.300 | 0.308 | 0 |

The detailed router left no violation. The block holds 134 cells on 1,433 µm² (39 % of a 63.7 µm square die) and 312 fF of wiring. The worst setup path at the slow corner is done against its budget, and at the fast corner it is the race from dp into data. The flow and both timing sessions took 67.5 CPU seconds.

## Logic bench

`signoff sim signoff/hydrotrim.toml logic --corner tt_1v80_27` runs benches/logic.py, which compiles two Icarus benches with the RTL and the model, and reads the model's block figures from tests/cases/logic_model_params.txt. These are round figures near tt_1v80_27 and not a measurement, because the bench checks the logic against the decisions that the model makes, whatever they are.

benches/logic_tb.sv converts a new random input (fixed seed) in every period. In one conversion after another it injects a clk falling edge, and then rst_n, in each of these states:

| State | Injected at |
|---|---|
| Decision 1 to 10 | 1 ns after the clk_comp rising edge |
| Valid cycle | 1 ns after the eleventh clk_comp rising edge |
| Between decisions 1 to 10 and the next | 1 ns after ready falls |
| done | the rising edge of done |
| Tracking | 100 ns after track rises |

An injected falling edge becomes the clock's new phase, as a period cut short, so the next regular falling edge comes one period after it. The bench counts as an error:

- a code at the rising edge of eoc that differs from the ten decisions of its conversion (outp at each ready edge)
- a conversion with other than 11 ready or clk_comp pulses, or tracking that starts before eoc
- a change of data less than 12 ns before eoc rises or while eoc is high
- eoc falling other than at a sampling edge or in reset
- other than one code between an ignored clk falling edge and the next sampling edge
- a clk falling edge while tracking that does not drop track
- data, eoc, dp or dn not zero during reset, or clk_comp, ready or track rising during reset
- track rising after reset before the first clk rising edge, or not within 2 ns of it

benches/logic_reset_tb.sv starts with every register unknown and rst_n unknown, drives rst_n low 1 ns later and holds it, and counts the unknown bits of data, eoc, done, dp, dn, track, ready, outp and clk_comp in reset, after release, while tracking and after each of two conversions.

On commit 40c3d08 the logic bench made 98 conversions with 22 ignored clk falling edges and 23 resets, and found no error in 6,077 checks (logic.errors = 0). The reset test found no unknown output (logic.unknown_outputs = 0). Both benches together took 0.2 CPU seconds. Commit 1f0b9ae, with the model's later changes, gave the same figures.

## Planted fault

tests/faults/eoc_clear_without_track.patch leaves track out of the asynchronous clear of eoc. done is cleared as soon as tracking starts, so eoc falls a few nanoseconds after it rises. Patched copies of commits 40c3d08 and 1f0b9ae through `signoff sim` both gave logic.errors = 97, one for every conversion, and the row logic_bench missed.

## Routed logic in the converter

`make routed-adc` turns the routed netlist (6_final.v) into the SPICE netlist of the logic, with each net's wiring from the flow's extraction (6_final.spef, coupling included) as one capacitor to vss, and runs the adc bench once at tt_1v80_27 with it in place of the synthesized netlist. The run is outside CI and takes about an hour of CPU on one core.

A run on commit 5a64830 (schematic with the extracted comparator and the routed logic, 134 cells and 312 fF of wiring) gave the same 32 codes as the adc bench of the CI run of 348a04a, which has the synthesized logic (79 cells, no wiring). The figures compare as follows:

| Figure | Routed logic | Synthesized logic (CI run of 348a04a) |
|---|---|---|
| DC error (LSB) | 1 | 1 |
| Power, vdd and vref (µW) | 50.2 (32.4 + 17.8) | 43.4 (25.5 + 17.9) |
| Comparator cycles per conversion | 11 | 11 |
| data settled before eoc rises (ns) | 21.3 | 21.9 |
| CPU (minutes) | 58.4 | 37.6 |

The codes, in the bench's order:

| Input (V) | Code | Ideal | | Input (V) | Code | Ideal |
|---|---|---|---|---|---|---|
| -1.16133 | 15 | 16 | | 0.12539 | 565 | 565 |
| -0.96445 | 99 | 100 | | 0.43008 | 695 | 695 |
| -0.65977 | 230 | 230 | | 0.73477 | 825 | 825 |
| -0.35508 | 360 | 360 | | 1.03945 | 955 | 955 |
| -0.05039 | 490 | 490 | | 1.12148 | 990 | 990 |
| -0.00352 | 510 | 510 | | -1.01133 | 79 | 80 |
| -0.00117 | 511 | 511 | | -0.71836 | 205 | 205 |
| 0.30117 | 640 | 640 | | -0.41367 | 335 | 335 |
| 0.60586 | 770 | 770 | | 0.00352 | 513 | 513 |
| 0.91055 | 900 | 900 | | -0.10898 | 465 | 465 |
| 1.16133 | 1007 | 1007 | | 0.19570 | 595 | 595 |
| -1.08633 | 47 | 48 | | 0.50039 | 725 | 725 |
| -0.78867 | 174 | 175 | | 0.80508 | 855 | 855 |
| -0.48398 | 305 | 305 | | 1.10977 | 985 | 985 |
| -0.17930 | 435 | 435 | | -1.12852 | 29 | 30 |
| 0.00117 | 512 | 512 | | 1.19180 | 1020 | 1020 |

The routed logic draws 6.9 µW more from vdd. Both netlists hold the same 32 flip-flops. The routed one adds 54 buffers (47 buf_1, three buf_4, three clkbuf_8 and one clkbuf_1) on the ports, the clock tree and repaired paths, and 312 fF of wiring, and no run has split the increase between them. The logic's share of the power budget is 30 µW, and the converter stays at half its 100 µW limit.

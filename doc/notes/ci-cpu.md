# CI CPU time on the extracted comparator

## What failed

The clean-clone CI run of commit 7370043 printed 462.1 CPU minutes, against the plan's bound of 300. The adc bench alone took 294.5 CPU minutes, 5,882 CPU seconds at tt_1v80_27 for its four decks of 9.8 µs, which is 150 CPU seconds for each simulated microsecond.

## Cause

Two causes were found, and the extracted comparator was the smaller one. The two-conversion deck of the tolerance bench (code 513 twice, 2.8 µs, tt_1v80_27, extracted comparator) was copied out of a run folder and run with ngspice alone, three to six copies at once on the 8-core machine. The base deck took 214 CPU seconds, 76 CPU seconds a microsecond, half the rate in CI. Copies with the comparator's 62 parallel trim devices merged into one device per group took 197 CPU seconds, and copies with all 333 extracted capacitors removed took 185, so the extraction costs about 15 % (three copies at once).

In CI, signoff keeps one bench per core busy, and the adc bench then started its four decks side by side. At the start of the run 17 ngspice processes shared the 8 cores (three adc benches of four decks, three metastable and two startup runs), and every simulated microsecond cost about twice the CPU seconds that the same deck takes on a core of its own.

The other part is the transient tolerance. The same deck with other options gave these results, all on the extracted comparator:

| Options beside klu and bypass | Codes (ideal 513) | Time points | CPU (s) |
|---|---|---|---|
| reltol 1e-5 (the previous setting) | 513, 513 | 9,131 | 214 |
| reltol 1e-5, method gear | 513, 513 | 12,292 | 239 |
| reltol 1e-5, vntol 1e-5, abstol 1e-11 | 513, 513 | 9,141 | 200 |
| reltol 1e-5, trtol 20 | 513, 513 | 6,564 | 172 |
| reltol 1e-5, trtol 50 | 513, 513 | 4,928 | 134 |
| reltol 5e-5 | 513, 513 | 5,533 | 136 |
| reltol 3e-5 | 513, 513 | 6,455 | 163 |
| reltol 2e-5, trtol 20 | 513, 513 | 5,299 | 126 |
| reltol 3e-5, trtol 20 | 513, 513 | 4,661 | 123 |
| reltol 3e-5, trtol 50 | 514, 513 | 3,317 | 115 |

The time-step error bound scales with the product of reltol and trtol. The first conversion went wrong at 1.5e-3 and stayed right at 6e-4 and below.

## Fix

Every whole-converter deck now sets reltol 2e-5 and trtol 20 (a product of 4e-4, a factor 3.75 inside the first wrong code), and `converter.run_decks` runs its decks one after another. The adc bench converts its 32 codes in one deck after one settling conversion, which saves three resets and three settling conversions a corner.

The adc bench at tt_1v80_27 with the new tolerance, still as four decks side by side on four cores of their own (`signoff sim` at commit 09262df with the option change), gave the same 32 codes as the CI run and 46.26 µW against 46.16 µW, in 2,450 CPU seconds against 5,882. The startup bench at tt_1v80_27 took 184 CPU seconds against 546 in CI, with the same results, and the tolerance bench gave 513 and 513 in 122 CPU seconds.

## Result

The clean-clone CI run of commit 348a04a, with these settings, the drawn comparator and both faults, printed 257.4 CPU minutes and took 40 minutes on 8 cores. An earlier run of commit 5013171, with the same circuit and benches, printed 248.5 CPU minutes in 42 minutes. The benches that print their CPU time gave these totals over the three corners:

| Bench | CPU min (348a04a) | CPU min (5013171) | CI run of 7370043 |
|---|---|---|
| adc | 111.4 | 101.2 | 294.5 |
| metastable | 35.1 | 37.8 | 50.9 (from a separate run) |
| startup | 11.4 | 13.5 | 27.1 |
| shortclock | 4.0 | 3.1 | 6.1 |
| trim | 65.3 | 65.1 | 53.6 |
| trim_steps | 19.7 | 17.3 | 12.6 |

That is within the plan's bound of 300 CPU minutes but 8.5 to 17.4 over its aim of 240, so a 2-core machine would need at least 124 to 129 minutes against CI's 120. The model_fft bench and the logic bench and flow are still to come, with 40 CPU minutes kept for them in the plan, so the item ci_cpu stays in signoff/pending until the whole CI fits the aim.

## With the model and the logic

The model_fft bench adds 20 seeds at each corner, each about 25 CPU seconds of block runs and 7 of Icarus, and the logic bench and the flow about 1.2 CPU minutes together. To pay for part of it, the trim bench bisects its offsets one step coarser (125 µV before trim and 62 µV near a known value, both far finer than the spread of a sigma from 20 seeds and the 1.5 mV left after trim), which cut its decisions per seed from 53 to 48 at ss_1v71_m40. Seeds 1 and 2 at ss_1v71_m40 gave the same codes and offsets within one step of the finer bisection.

Trying the trim decks with `alter` on the sources in place of `alterparam` and `reset` gave the same figures and no saving, because signoff's header loads the kit's models in about a second, so that change was not kept.

The clean-clone CI run of commit bb655f1 printed 290.8 CPU minutes in 42 minutes on 8 cores: adc 114.5, trim 61.4, metastable 33.3, model_fft 32.3, trim_steps 19.8, startup 12.4, shortclock 3.9 and flow 1.2. A second clean-clone run, of commit e5211d2 with the same benches, printed 296.3 CPU minutes in 43 minutes, with the metastable bench at 39.4 against 33.3. Both are within the bound of 300, but close to it, and over the aim of 240, so ci_cpu stays in signoff/pending.

## Fewer comparator decisions and shared model runs

The whole-converter decks without bypass cost about 1.26 times more, so the trim, trim_steps and model_fft benches were cut to make room for them. Every figure below comes from the extracted comparator and the schematic DAC. Each before run used a second worktree of commit 4ab75e3 and was run side by side with its after run on the same corner and seeds, one ngspice process each, on the shared 8-core machine (load average 8 to 11).

### What the cuts are

Every trip point is still bisected on the same grid as before, so a figure changes only where its grid was made coarser on purpose. The cuts are listed below.

- Each code and temperature keeps the bracket that its decisions have shown, so an input at or beyond a decided one is answered without a run (`Threshold` in the trim steps). The first midpoint of the offset after trim is zero, which the search has already decided.
- A bisection first searches a few cells of its grid around where the answer should lie and checks the window's end when the answer lands beside it. The whole bracket is bisected when that check fails, so the cell found is the one that the whole bracket gives (`bisect_grid`).
- The trim bench runs the search first. The offset after trim is looked for between one step below zero and zero, because the search keeps the code whose decision was 1 and rejects the next one. The offset before trim is looked for at the offset after trim plus 1 mV for each code between the chosen code and 16, within 0.5 mV plus 0.3 mV for each such code. The drift offsets are looked for within 1 mV of the 27 C offset. At ss_1v71_m40 and ff_1v89_85 the -40 C or 85 C offset at an unchanged code reuses the decisions of the corner's own trim.
- The trim bench's 27 C code is stepped to from the corner's code. For a trip point that rises with the code this is exactly the code that the binary search finds, and a unit test compares the two from every start code.
- The trim bench bisects the offset before trim to 250 µV (was 125 µV), since the sigma of 20 seeds near 5 mV moves by far less than that, and the 27 C offset and the drifts to 125 µV (was 62 µV), since the drift rows are reported only. The offset after trim keeps 62 µV.
- The trim_steps bench starts each code's bisection from 16 cells (0.25 mV) around the neighbour's offset plus the last step of the same kind. Steps of the same kind flip the same bits of the bank, counted by the trailing ones of the lower code. The middle code starts from 8 mV around zero and the common-mode points from 2 mV around the middle code's trip point. All windows and grids stay those of the previous bench.
- The model's block runs are split into corner figures and seed figures. The comparator's decision time, the noise, the loop deck, the DAC step transient and the switch deck change little with the seed. They are run once for each corner from the corner's header with MC_MM_SWITCH set to 0, and this header is the same text for every seed. The first seed to take a lock in a folder beside the seeds' own runs them and writes the figures, and every other seed of the corner reads them, so no figure depends on which seed runs first or on how many run at once. Each seed still runs its own trim search and trip point, and its own DAC deck with the transient left out, which gives the same mismatch draw as before (the plate capacitance agrees to 11 digits). Each nominal step is then scaled by its two moved bit halves' share of their plates in that seed.

Dropping `reset` in favour of `alter` was measured again and not kept. With signoff's start-up file a decision cost 1.32 CPU seconds with `reset` and 1.28 without it (ten decisions each in the trim deck at ss_1v71_m40), which agrees with the earlier finding.

### Results

trim at ss_1v71_m40, seeds 1 to 3 (`signoff sim signoff/hydrotrim.toml trim --corner ss_1v71_m40 --samples 3 -j 1`):

| Seed | Code, 27 C code | Offset before (mV) | Offset after (mV) | Drift at -40 C (mV) | Drift at 85 C (mV) | Decisions | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 before | 13, 13 | 2.0625 | 0.4063 | 0.2813 | -0.2187 | 48 | 69.9 |
| 1 after | 13, 13 | 2.1250 | 0.4063 | 0.3125 | -0.1875 | 25 | 35.6 |
| 2 before | 12, 12 | 3.1875 | 0.2188 | 0.7188 | -0.5938 | 48 | 71.7 |
| 2 after | 12, 12 | 3.1250 | 0.2188 | 0.6875 | -0.5625 | 24 | 37.2 |
| 3 before | 17, 17 | -1.4375 | 0.6562 | -0.5938 | 0.4062 | 48 | 62.9 |
| 3 after | 17, 17 | -1.3750 | 0.6562 | -0.5625 | 0.4375 | 23 | 35.6 |

The codes and the offsets after trim are the same, and the other offsets moved by at most half their new step. The bench took 0.53 times the CPU.

trim at tt_1v80_27, seeds 1 to 3 (the same command with `--corner tt_1v80_27`), where the 27 C code is the corner's own:

| Seed | Code | Offset before (mV) | Offset after (mV) | Drift at -40 C (mV) | Drift at 85 C (mV) | Decisions | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 before | 13 | 2.3125 | 0.8438 | 0.2813 | -0.2187 | 36 | 51.4 |
| 1 after | 13 | 2.3750 | 0.8438 | 0.3125 | -0.1875 | 22 | 33.4 |
| 2 before | 13 | 2.8125 | 0.4063 | 0.6562 | -0.5938 | 36 | 49.7 |
| 2 after | 13 | 2.8750 | 0.4063 | 0.6875 | -0.5625 | 22 | 29.7 |
| 3 before | 16 | -0.8125 | 0.7812 | -0.4687 | 0.4063 | 36 | 49.3 |
| 3 after | 16 | -0.8750 | 0.7812 | -0.4375 | 0.4375 | 19 | 27.0 |

There the bench took 0.60 times the CPU. ff_1v89_85 was not run, and its estimate below takes the ratio of ss_1v71_m40, whose bench has the same steps.

trim_steps at ss_1v71_m40 (`signoff sim signoff/hydrotrim.toml trim_steps --corner ss_1v71_m40 -j 1`) gave all 32 trip points and both common-mode points exactly as before: offset 0.6016 mV, largest step 0.8563 mV (from code 25), smallest step 0.8250 mV, reach 12.6094 mV, common-mode change 0.0078 mV. It took 163 decisions in 222.0 CPU seconds, against 277 decisions in 386.1.

model_fft at tt_1v80_27, seeds 1 and 2 and the run without mismatch (`signoff sim signoff/hydrotrim.toml model_fft --corner tt_1v80_27 --samples 2 -j 1`):

| Run | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) | Missing codes | Block runs (CPU s) | Whole run (CPU s) |
|---|---|---|---|---|---|---|---|
| seed 1 before | 61.790 | 82.298 | 0.1875 | 0.1250 | 0 | 29.5 | 35.3 |
| seed 1 after | 61.790 | 82.271 | 0.1875 | 0.1250 | 0 | 38.3 | 43.9 |
| seed 2 before | 61.661 | 84.565 | 0.1876 | 0.1232 | 0 | 30.8 | 38.0 |
| seed 2 after | 61.658 | 84.067 | 0.1876 | 0.1232 | 0 | 6.8 | 12.8 |
| no mismatch before | 61.689 | 83.777 | 0.1876 | 0.1814 | 0 | 32.6 | 39.4 |
| no mismatch after | 61.689 | 83.777 | 0.1876 | 0.1814 | 0 | 7.2 | 13.2 |

Seed 1 ran first and made the corner figures (31.9 CPU seconds of its 38.3). The scaled DAC steps of seeds 1 and 2 are within 0.4 µV of the steps of their own transients, and the trim codes and trip points are the same. The corner figures differ from a seed's own by up to 0.26 ns in the loop's settling time and 0.11 ns in the decision time's t0, which moved SFDR by up to 0.5 dB and SNDR by 0.003 dB. For a corner of 20 seeds this gives about 32 CPU seconds of corner figures and about 13 a seed, against about 37 a seed before.

### Expected CI figures

Scaling the e5211d2 CI totals by the measured ratios gives these estimates (not a CI run):

| Bench | e5211d2 (CPU min) | Ratio measured | Estimate (CPU min) | Aim |
|---|---|---|---|---|
| trim | 59.9 | 0.60 (tt), 0.53 (ss and ff) | 33.0 | 35 |
| trim_steps | 18.9 | 0.575 | 10.9 | 12 |
| model_fft | 32.0 | 0.38 | 12.3 | 16 |

The three together come to about 56 CPU minutes, against 110.8 in the run of e5211d2. A clean-clone CI run is still needed to confirm them. The seed that makes a corner's model figures spends about 38 CPU seconds on block runs on this loaded machine, and every other seed about 7.

## Metastable bench without bypass

Without bypass the metastable bench costs about 1.26 times its 39.4 CPU minutes in the CI run of e5211d2, about 50 CPU minutes over the three corners. At tt_1v80_27 the bench at commit 4ab75e3 took 1,049.5 CPU seconds for its trip deck and 8 runs of 1.82 µs (`signoff sim signoff/hydrotrim.toml metastable --corner tt_1v80_27 -j 1`, beside one trim_steps run). Two things cost most. The search first brought the LSB residue onto the trip deck's trip point by secant steps, although the trip point inside the converter lies 58 to 149 µV below it, and then found the other side by doubling steps of 25 µV. In each run, 16 % of the time points fell before the sampling edge and 8 % in the 20 ns after the next one, where the next conversion had begun.

The bench now works as follows:

- The trip deck bisects 13 steps instead of 16 (a 5 µV bracket at its end) and prints each step's ready time. A fit of ready time against the logarithm of the distance from its trip point gives the latch's regeneration time constant (141 ps at tt_1v80_27, 532 ps at ss_1v71_m40, 94 ps at ff_1v89_85).
- The first run starts at the trip deck's trip point, and every later run is aimed from the LSB bits and decision times of the runs before it. The rules are given in the Fix section of the note on the trip point of the LSB decision inside the converter.
- Reset is released at 50 ns and clk rises at 100 ns and falls at 400 ns, so the first track phase is 300 ns. The 1 MHz period follows, and the run stops at the next sampling edge. The conversion under test and the track phase after it keep their timing (767.2 ns of tracking at tt_1v80_27 before and after, with the same lead and hold at the registers).

The before column comes from the first aimed search, `signoff sim signoff/hydrotrim.toml metastable --corner tt_1v80_27,ss_1v71_m40,ff_1v89_85 -j 2 --out build/meta-after` at commit 3a2b07e. At ff_1v89_85 it bisected its last five runs, because the estimates from the trip deck's 94 ps fell outside the bracket. The after column comes from commit edab7b0, which adds the fits of the converter's own time constant, brings an estimate that overshoots back into the bracket and stops short of long extrapolations: `signoff sim signoff/hydrotrim.toml metastable --corner ff_1v89_85 --out build/meta-ff`, then `signoff sim signoff/hydrotrim.toml metastable --corner tt_1v80_27,ss_1v71_m40 -j 2 --out build/meta-ttss`. Both are on the extracted comparator with the other blocks as schematics.

| Corner | Runs before | Runs after | CPU s before | CPU s after | Overdrive before (µV) | Overdrive after (µV) | Track phase after (ns) | Register upsets after |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 4 | 4 | 446.6 | 451.4 | 11.67 | 15.93 | 767.16 | 0 |
| ss_1v71_m40 | 4 | 4 | 498.6 | 466.3 | 10.18 | 7.81 | 654.79 | 0 |
| ff_1v89_85 | 8 | 5 | 858.2 | 466.2 | 9.73 | 12.18 | 829.22 | 0 |

lsb_overdrive, lsb_resolves, track_phase and metastable_upsets are met at every corner. The three corners take 1,383.9 CPU seconds (23.1 CPU minutes) against 1,803.4 (30.1), so the aim of 25 CPU minutes is met. Before the aimed search the bench took 8 runs and 1,049.5 CPU seconds at tt_1v80_27 (commit 4ab75e3, above).

At ff_1v89_85 the two first runs (944.72 and 904.77 µV) decided 11 ps apart, which with 94 ps places the trip point 322 µV below the nearer one. That step is more than six times their spacing, so the third run was aimed half of it and landed at 743.08 µV, still with an LSB of 1. The pair of 743.08 and 904.77 µV then aimed the fourth run at 704.16 µV (LSB 0) and the fifth at 716.34 µV (LSB 1). The three-run fit was not used, because the two first runs decided less than 0.25 tau apart. At tt_1v80_27 the three-run fit aimed the fourth run at 599.64 µV, 15.93 µV below the third, so the bracket closed with little to spare. The one-sided step before the bracket exists does not yet aim at closing within 0.85 of the 16 µV bracket, as the steps inside the bracket do.

## The comparator's trim decks on the plate capacitance

The trim and trim_steps benches still loaded the comparator with the whole DAC cell at rest, whose bit drivers hold 354 transistors against the comparator's 74. Both now load each input with the DAC's 15.4 pF top plate as a capacitor, as the model's comparator decks, noise and cmp_timing already did. The bottom plates sit on vss and vref throughout a trim decision, so the plate is a plain capacitance to the comparator.

`signoff sim signoff/hydrotrim.toml trim_steps --corner ss_1v71_m40` at commit e843110 (with the DAC) and with the change, run side by side on the shared machine, gave all 32 trip points and both common-mode points identical (offset 0.6016 mV, largest step 0.8563 mV, reach 12.6094 mV, common-mode change 0.0078 mV), in 78.0 CPU seconds against 208.9.

The trim bench at ss_1v71_m40 and tt_1v80_27, seeds 1 to 3 (`signoff sim signoff/hydrotrim.toml trim --corner ss_1v71_m40,tt_1v80_27 --samples 3 -j 2`, both versions side by side), took 11.2 to 17.5 CPU seconds a seed against 29.9 to 36.1. Its offsets of a given seed are not comparable, because the kit draws each device's mismatch in netlist order, and without the DAC's 354 transistors the comparator's devices take other draws. Seed 2 at ss_1v71_m40, for example, gave 4.875 mV before trim (code 10) against 3.125 mV (code 12). Each seed remains one draw of the comparator's mismatch, so the offset sigma and the trim rows over 20 seeds keep their meaning, but their figures come from a new set of draws.

## Result without bypass

The clean-clone CI run of commit 182a056, with bypass out of every deck that holds a latch or a flip-flop, the register-upset rows, the sine bench, the data-load fault and the cuts above, printed 256.6 CPU minutes in 56 minutes on 8 cores: adc 146.8, metastable 23.2, model_fft 17.1, shortclock 15.4 (now at every corner), startup 15.0, trim 12.2, sine 9.2, trim_steps 4.0 and flow 1.1, with 12.6 in the plain decks, the faults, the builds and the tests. A trial run of commit cb0ac59, before the plate-capacitance trim decks, the sine bench and the last metastable search, printed 312.2 on a machine shared with two other runs. The total is within the 260 CPU minutes that the plan keeps for CI before the drawn DAC, but over its aim of 240, so ci_cpu stays in signoff/pending. The adc bench is now more than half of CI, at about 87 CPU seconds per simulated microsecond.

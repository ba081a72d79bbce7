# hydrotrim datasheet

hydrotrim is a 10-bit, 1 MS/s asynchronous successive-approximation ADC, delivered as a hard macro for the sky130A 1.8 V devices. It converts a differential input of ±1.2 V around a 0.6 V common mode, takes its full scale from a 1.2 V reference pin, and needs no clock but the 1 MHz sample clock. A self-timed loop runs the ten comparator decisions, and the track phase starts only when the conversion has ended, so a slow decision shortens the next track phase instead of losing a bit. The comparator offset is trimmed once on the production tester through five static trim pins.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V core supply and ground |
| vref | supply | 1.2 V reference, used by the DAC only; decouple it on the board (the benches use 10 Ω and 100 nF) |
| vinp, vinn | analog input | each pin 0 V to 1.2 V, common mode 0.6 V ± 50 mV, full scale ±1.2 V differential; the benches drive each pin through 100 Ω |
| clk | input | 1 MHz sample clock; the falling edge samples; high for at least 200 ns before it |
| rst_n | input | active low; opens the switches, stops the loop and clears data and eoc |
| trim[4:0] | input | static comparator trim code, set on the tester; 16 is mid-range |
| data[9:0] | output | offset binary code, held until the next code is loaded |
| eoc | output | rises when data[9:0] holds a new code, falls at the next sampling edge |

The code is offset binary. The ideal code is floor(1024 (V(vinp) - V(vinn) + 1.2 V) / 2.4 V), clipped to 0 and 1023, so 1 LSB is 2.344 mV. Every DC figure in this datasheet is held against this ideal code, so gain and offset errors count.

## Conversion sequence

```
            sample n                                    sample n+1
clk     ‾‾‾‾‾‾‾‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
track   ‾‾‾‾‾‾‾‾\________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
clk_comp _________|‾|_|‾|_ ... _|‾|_|‾|________________________________________|‾|_
                  d9  d8        d0  valid
data    ====== code n-1 ======X===== code n ===============================X===
eoc     ‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
                <-- conversion -->  <------------- track phase ------------>
```

The falling edge of clk opens the sampling switches and clears eoc. About 2 ns later the loop clock raises the comparator clock (clk_comp) for the first decision, which compares the held input with no DAC step. Each decision's ready pulse clocks the SAR registers, which move the DAC by one bit, and the loop clock starts the next decision once the DAC has settled. One clock-to-Q delay after the tenth decision the new code is loaded into data[9:0]. The next comparator cycle is the valid cycle: its ready raises eoc and track, and the switches follow the inputs again until the next falling edge of clk. data[9:0] is settled at least 12 ns before eoc rises, so you can capture it on the rising edge of eoc or at any time while eoc is high.

A conversion takes about 235 ns at tt_1v80_27 and 345 ns at ss_1v71_m40, which leaves more than 650 ns of tracking in a 1 µs period. A slow, near-metastable LSB decision delays eoc and the track phase, and the track phase that follows it is still at least 150 ns long.

A clk falling edge that arrives while a conversion is still running is ignored. The conversion finishes, tracking starts after its valid cycle, and the next falling edge samples, so eoc skips one period and no code is corrupted.

### Reset and start-up

While rst_n is low the switches are held open so that their boot capacitors charge, the loop is stopped, and data[9:0] and eoc are low. After rst_n rises, track stays low until the first rising edge of clk. The first sampling edge must come at least 200 ns after that rising edge, which a 1 MHz clock with a duty cycle of 20 % or more gives. vref must then be within 0.05 % (0.6 mV) of its final value, because the DAC takes its full scale from vref at every decision.

## Trim procedure

The comparator's offset before trim has a sigma near 5 mV, about 2 LSB. It is trimmed once on the production tester, and the code is then held on the trim pins:

1. Short vinp to vinn at the 0.6 V common mode, and apply the 1 MHz clock.
2. Start with trim[4:0] = 0. For each bit from trim[4] down to trim[0], set the bit and read data[9] after a conversion. Keep the bit if data[9] is 1, and clear it otherwise. A 1 means that the comparator still sees a positive input, so the offset must rise.
3. Hold the resulting code on trim[4:0] in the application.

The offset after trim holds at the supply and temperature at which the trim ran. A code trimmed at 27 C moves the offset by -1.44 mV to 1.81 mV at -40 C and by -1.44 mV to 1.44 mV at 85 C (trim bench, transistors with the extracted comparator, 20 seeds at each corner, CI run of 182a056).

The search leaves at most one trim step of offset, and every step is at most 1.35 mV. The offset, V(vinp) - V(vinn) at the 511/512 transition, rises with the code (0 gives its most negative value). python/hydrotrim/trim.py holds the same search, and `make trim CORNER=ss_1v71_m40 SEED=7` runs it on one mismatch seed of the transistor-level comparator.

## Characteristics

The figures below come from the clean-clone CI run of commit 182a056 (`signoff run signoff/hydrotrim.toml`). Rows marked model come from the real-number model, whose bit weights, comparator offset, noise and timing and sampling error were simulated at the same corner and seed on the schematic blocks with the extracted comparator. Rows marked transistors come from ngspice runs of the schematic blocks, the synthesized logic as kit cells and the comparator's extracted layout. The full table of every row, with its limit, minimum, typical and maximum over the three corners (tt_1v80_27, ss_1v71_m40, ff_1v89_85) and the 20 mismatch seeds where a row has them, is doc/datasheet_table.md, which doc/plots/datasheet_table.py writes from the run's own tables.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Resolution | | 10 | | bits | |
| Sample rate | | 1 | | MS/s | |
| Input range, differential | -1.2 | | 1.2 | V | |
| SNDR, sine near 490 kHz at -0.15 dBFS, 20 seeds | 61.54 | 61.71 | 61.81 | dB | model |
| SFDR, same record, seed 1 at tt_1v80_27 | | 83.9 | | dB | model |
| DNL, 20 seeds | | 0.19 | 0.25 | LSB | model |
| Missing codes, 20 seeds | | 0 | 0 | | model |
| DC error against the ideal code, 32 inputs | 0 | 0 | 1 | LSB | transistors |
| Model against transistor codes, 32 inputs | 0 | 0 | 1 | LSB | model and transistors |
| Model against transistor codes, four samples of a 484.375 kHz sine at its zero crossings, tt_1v80_27 | | 0 | | LSB | model and transistors |
| Power from vdd and vref at 1 MS/s | 42.8 | 43.4 | 54.8 | µW | transistors, logic cells without junction or wiring capacitance |
| Offset after trim at the trim's own corner, 20 seeds | 0.03 | 0.69 | 1.16 | mV | transistors |
| Parts above 1.5 mV after trim, estimate from normal tails | 0.0004 | 0.007 | 0.12 | % | estimate from the rows below |
| Offset before trim, sigma of 20 seeds | 4.45 | 4.45 | 4.59 | mV | transistors |
| Largest trim step | 0.86 | 1.06 | 1.29 | mV | transistors |
| Trim reach from code 16, smaller side | 12.6 | 15.7 | 19.1 | mV | transistors |
| Comparator noise, estimate from .noise | 70 | 100 | 127 | µV rms | transistors |
| Track phase after a near-metastable LSB | 655 | 767 | 829 | ns | transistors |
| data settled before eoc rises | 15.9 | 21.9 | 32.5 | ns | transistors |

Two limits of the specification are not met. The offset sigma before trim is 4.45 to 4.59 mV against 3.5 mV, because a larger input pair would load the DAC top plates beyond what the DAC gain allows, and the trim reach at ss_1v71_m40 is 12.6 mV against 14 mV. The trim still leaves at most 1.16 mV over the 60 seeds, within the 1.5 mV limit. From normal tails of the offset before trim, about 0.12 % of parts at ss_1v71_m40 would lie so far beyond the reach that the trim leaves them above 1.5 mV, 0.007 % at tt_1v80_27 and 0.0004 % at ff_1v89_85. These shares are estimates, not simulated yields, and the sigma of 20 seeds is known to within about 16 %. signoff/pending lists each unmet limit with its figures.

## Power

The adc bench measures the average current of vdd and vref over 32 conversions at 1 MS/s (transistors, CI run of 182a056):

| Corner | vdd (µW) | vref (µW) | Total (µW) |
|---|---|---|---|
| tt_1v80_27 | 25.5 | 17.8 | 43.4 |
| ss_1v71_m40 | 21.8 | 21.0 | 42.8 |
| ff_1v89_85 | 39.8 | 15.0 | 54.8 |

The logic's kit cells are simulated from the kit's netlists, which carry no junction areas and no wiring capacitance, so these figures understate the logic's share of the vdd power.

Of this, the comparator draws 12.1 µW at tt_1v80_27 (10.9 µW and 14.4 µW at the slow and fast corners), and both sampling switches 0.65 µW. The DAC takes 19.6 pJ from vref per conversion and its reset at tt_1v80_27. The rest is the loop clock, the track-clock generator and the conversion logic. Power scales with the sample rate, because every block is dynamic and the loop stops while tracking.

## Plots

![Output spectrum](ht_spectrum.png)

The model's output spectrum for a -0.15 dBFS sine of 2007 cycles in 4096 samples, near 490 kHz, at tt_1v80_27 with mismatch seed 1 (model_fft bench, CI run of 182a056).

![DNL and INL](ht_linearity.png)

DNL and INL of the same model run from a slow ramp of 16 samples a code. The DNL floor of about 0.19 LSB is the record's counting resolution.

![One conversion](ht_conversion.png)

One conversion on transistors at tt_1v80_27 (adc bench, CI run of 182a056): eleven comparator cycles after the clk falling edge, eoc and track rising together on the valid cycle, and the track phase that fills the rest of the period.

![Trim offset](ht_trim_offset.png)

Comparator offset before trim at code 16 and after the tester's search, over the 20 mismatch seeds at each corner (trim bench, transistors with the extracted comparator, CI run of 182a056).

![Comparator layout](ht_comparator_layout.png)

The comparator layout, 57.5 µm by 150.2 µm, drawn by layout/ht_comparator.tcl. Its extraction takes the place of its schematic in every converter and comparator bench.

Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, and a second reading of the plan found five more
cases. Each row gives the failing case, its severity, the fix carried by the
design, and the run that covers it. A run marked *later* does not exist yet and
its item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Monotonic switching dragged the comparator common mode from 0.6 V
       towards 0 V, so a trim made at the MSB no longer held at the LSB
       (worst DNL 2.3 LSB, missing codes in 4 of 20 seeds).
     - high
     - Every bit is split into a vref half and a vss half and both sides move
       at each decision, so the comparator stays at the input common mode.
     - adc bench codes 510 to 513 around the MSB transition; comparator
       offset against common mode in the trim_steps bench (row
       offset_common_mode).
   * - R2. A 5 V oxide switch barely conducts at ss_1v71_m40 with a 1.2 V
       input, and a p-well left on the input during hold forward-biases the
       top-plate junction.
     - high
     - 1.8 V NMOS in an isolated p-well over deep n-well, p-well on the input
       while tracking and on vss while holding, make before break.
     - switch settling bench at every corner, and the rows hold_droop and
       well_forward of the same bench at every corner.
   * - R3. Reset held track high, so the boot capacitors never charged and
       the first code at +0.9 V came out near 512.
     - high
     - Reset holds the switches open so the boot capacitors charge; tracking
       starts only at the first clk rising edge after reset.
     - startup bench (supply ramp from zero, inputs of +0.9 V and -0.9 V).
   * - R4. The whole-converter transient was under-budgeted by about four
       times.
     - high
     - A two-conversion run was timed first, the adc bench runs four decks of
       eight conversions in parallel, and each bench's minutes come from the
       measured time.
     - CPU table in the README; every whole-converter and trim run prints
       ``cpu_s`` in CI.
   * - R5. Bisecting the metastable input to 20 uV costs about nine
       whole-converter runs per corner.
     - medium
     - Secant search on the measured LSB residue, at most five runs.
     - metastable bench, which prints each run's residue and the run count.
   * - R6. ready clocked the registers that store outp only one OR delay
       after outp changed, less than the register setup time.
     - medium
     - The comparator delays ready by at least 1 ns at ss_1v71_m40.
     - metastable bench, ``lead_ns`` and ``hold_ns`` at every corner.
   * - R7. At ff_1v89_85 a long LSB ready pulse could set track before the
       valid cycle.
     - medium
     - The valid cycle is armed by a clk_comp rising edge while done is high,
       and only the armed cycle's ready sets track.
     - adc bench, eleven comparator cycles per conversion; logic bench
       (*later*).
   * - R8. A clk falling edge between eoc and the valid cycle locked the
       converter.
     - medium
     - done is cleared only by the SAR reset, a clk edge while track is low is
       ignored, and reset wins a tie at the track latch.
     - short-clock run at tt_1v80_27 in CI, and ``make shortclock-sweep``
       with the edge at five places across the conversion at ss_1v71_m40;
       logic bench (*later*).
   * - R9. data and eoc had no reset, so the reset test would see unknown
       outputs.
     - medium
     - rst_n clears data and eoc in the conversion logic.
     - logic reset test (*later*).
   * - R10. The kit symbol writes MF for cap_mim_m3_1, which the model
       ignores, so a 256-unit bit got one unit's mismatch.
     - medium
     - Every bit half carries m and mult equal to its unit count.
     - DAC capacitance run over 20 seeds, relative sigma per bit.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A full-scale input step between samples puts more than 1.95 V across
       the switch from gate to top plate for a few ns at each track start.
     - high
     - The boot capacitor's bottom plate is released by trackd, a NAND of
       track and a copy of track delayed by a kit poly resistor and MIM
       capacitor, so it lets go only after the gate has charged and no long
       gate couples an edge into it. switch_settle gave 1.82 V, 1.74 V and
       1.91 V at tt_1v80_27, ss_1v71_m40 and ff_1v89_85 (one run per corner,
       schematic), against 2.14 V, 2.12 V and 2.09 V before.
     - switch settling bench, ``vmax_pair`` in the project's own row
       switch_stress at every corner.
   * - The flow times outp and outn against the next ready edge, not the one
       that captures them, and the hold time against the same edge is
       unchecked.
     - medium
     - outp and outn are timed against the capturing ready edge, with their
       setup and hold margins measured on transistors.
     - metastable bench ``lead_ns`` and ``hold_ns``; flow constraints
       (*later*).
   * - data changed as eoc rose, so a user who clocks data with eoc could take
       a mixture of two codes.
     - medium
     - data is loaded from the internal done flag and the eoc pin rises one
       loop step later, on the valid cycle's ready.
     - adc bench ``data_to_eoc_ns``.
   * - The sign of the trim offset was undefined, so a tester could search
       the wrong way.
     - medium
     - Offset is V(vinp) - V(vinn) at the comparator trip point. With shorted
       inputs, MSB = 1 means the code must be raised.
     - trim search unit tests and the trim bench.
   * - With clk started long after reset, the booted gates leaked away while
       track was high, so the first sample was wrong.
     - medium
     - Tracking starts at the first clk rising edge after reset, not at the
       release, so the minimum clk high time (200 ns) is all the tracking
       the first sample needs.
     - startup bench, ``early_track_ns``.

Review of the first whole converter
-----------------------------------

The first whole converter was reviewed against the plan by reading its
netlists, benches, notes and pending list and by runs of its own, and a later
reading of the next work found two more cases (G1, G3).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1, G1. One simulated microsecond of the whole converter cost about
       115 CPU seconds, and CI about 530 CPU minutes, more than a 2-core
       machine finishes in CI's 120 minutes. The trim bench spent a third of
       its decisions on a per-seed trim span that no row needs.
     - high
     - Every whole-converter deck set ``.options klu bypass=1`` (bypass was
       later taken out again, see H1). At reltol
       1e-5 the adc bench at tt_1v80_27 gave the same 32 codes (worst error
       0) and 35.38 uW in 2,548 CPU seconds, and the two conversions of code
       513 came out 513 and 513 in 169 CPU seconds against 270. The trim
       span is measured once per corner, without mismatch, in the trim_steps
       bench. The trim decks keep the sparse solver, because KLU and bypass
       moved single trip points there by up to 0.4 mV. The extracted
       comparator made every converter run about 1.7 times dearer, so the
       converter decks now run at reltol 2e-5 with trtol 20, which gave 513
       and 513 again, one after another, and the adc bench converts its 32
       codes in one deck. The clean-clone CI run of commit 348a04a printed
       257.4 CPU minutes in 40 minutes on 8 cores (248.5 for commit
       5013171), and with the model and logic benches the run of commit
       bb655f1 printed 290.8 and that of e5211d2 296.3, within the bound
       of 300 but over the aim of 240 (item ci_cpu in ``signoff/pending``).
     - ``make tolerance-case``; the CPU table in the README, which .ci/run
       prints from every bench's ``cpu_s`` with its total.
   * - F2, G3. The offset sigma was 6.8 to 7.1 mV and the trim step 0.86 mV
       at ss_1v71_m40, so a seed at -16.96 mV lay beyond the reach, and the
       sign search leaves up to one whole step, which was 1.75 mV at
       ff_1v89_85.
     - high
     - The input pair is 16 um by 0.5 um per device near weak inversion and
       the tail limits the current. The drawn comparator showed that an idle
       trim unit with a floating plate lost most of its weight to the plate's
       own wiring, so idle plates are now driven to vss and the unit was
       sized on the extraction. In the CI run of commit 5013171 trim_offset
       is met at every corner over 20 seeds (1.23 mV at most) and every step
       is at most 1.29 mV, but the step still spreads 1.5 times from
       ss_1v71_m40 to ff_1v89_85, so the reach at ss_1v71_m40 is 12.6 mV
       against 14 mV. The offset sigma is 4.86 to 4.98 mV, because a larger
       pair would load the DAC top plates beyond the gain rule. Each row has
       its attempts in its design note.
     - rows trim_offset and trim_step (met), trim_reach and offset_sigma
       (unmet, in ``signoff/pending``), all on the extracted comparator.
   * - F3. 2.09 V to 2.14 V across one pair of a switch device.
     - high
     - See the second reading of the plan above.
     - row switch_stress at every corner.
   * - F4. The comparator schematic was typed out by a script as a grid of
       devices joined by labels.
     - medium
     - The schematic is drawn by hand in groups joined by wires, with the
       reason for each size beside the device, and the writer is gone.
     - ``make`` netlists it, and the drawn comparator matches it in LVS
       (``signoff/ht_comparator.toml``).
   * - F5. The hold droop and the well junction's forward bias were printed
       but held by no row.
     - medium
     - Both are rows of the switch settling bench at every corner.
     - rows hold_droop and well_forward.
   * - F6. Nothing showed that the LSB decision of the metastable bench was
       slow, and its trip point came from a separate comparator deck.
     - medium
     - The bench bisects on the LSB bit itself until two runs less than
       16 uV apart give opposite bits, and prints the LSB decision time
       beside the median of the other nine. At tt_1v80_27 the trip point
       inside the converter lay 72 uV below the comparator deck's, which the
       first bench would not have seen.
     - rows lsb_overdrive, lsb_resolves and track_phase;
       ``lsb_decision_ns``, ``other_decisions_median_ns`` and
       ``trip_shift_uv`` in the bench log.
   * - F7. A description of the first plan was read as a rule against bias
       blocks.
     - low
     - The plan allows a bias block where a row needs it. The comparator
       needed none.
     - none needed.
   * - F8. Four design decks ran from no target.
     - low
     - cmp_offset.sp became the bench cmp_timing (rows comparator_power and
       ready_delay), cmp_span.sp was folded into the trim_steps bench,
       dac_settle.sp became a CI bench (rows dac_gain and dac_vref_energy),
       and clocks.sp runs from ``make clocks`` and ``make crossings``. The
       README lists every bench.
     - the bench entries in ``signoff/hydrotrim.toml`` and the Makefile.

Review of the plan for the model and the logic
----------------------------------------------

The same later reading of the plan found three cases in the model and logic
work, which were fixed before they were built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - G2. The suggested model fault, a bit half with one unit too few,
       moves one step by about 0.5 LSB, so DNL stays under 0.8 LSB and no
       code goes missing.
     - high
     - The planted circuit fault draws the vref half of bit 3 on the p side
       with 4 units in place of 8, m and mult both halved. It is caught by
       the project row model_dnl_typ, one nominal model run at tt_1v80_27,
       which gave DNL 2.13 LSB, 54 missing codes and SNDR 50.8 dB with the
       patch (``make model-fault`` on commit ec5a5c4) and 0.19 LSB without
       it.
     - the [[fault]] entry on tests/faults/dac_bit_half_units.patch, and
       ``make model-fault``.
   * - G4. A model with static weights, offset and .noise holds its SNDR
       near 61 dB whatever the circuit does, so the sndr row could not
       fail.
     - high
     - model_fft reads each DAC step at the DAC delay that its loop deck
       measures, with the drivers, the vref network and the comparator
       load, and takes the held error from the switches tracking a
       full-scale sine near 490 kHz. That switch run found the boot
       capacitor too small for a level-independent gate drive at
       ss_1v71_m40 (49 to 50 dB), which the 10 µm capacitor fixed (61.7 to
       61.8 dB over 20 seeds). With the DAC delay halved at ss_1v71_m40 the
       rows dnl and missing_codes fail but SNDR falls only to 60.2 to
       60.4 dB, so the row sndr is still met. With the smallest timing
       capacitor (6.1 ns) it falls to 46.2 to 47.5 dB and fails.
     - ``make model-fft-half-delay`` and ``make model-fft-short-delay``
       (design note on the model SNDR against the DAC delay); the
       half-delay run is the evidence that the DAC's dynamic error
       reaches the model (last row of the review of the drawn comparator
       below).
   * - G5. Without generated clocks the registers clocked by lsb_decided
       and done were untimed, so data, eoc and done were never checked,
       and outn is no port of the logic.
     - medium
     - flow/ht_sar_logic.sdc puts generated clocks on lsb_decided and done
       once the clock tree is built, constrains outp alone against ready
       with the lead and hold of the metastable bench, timing the
       ss_1v71_m40 figures with the slow Liberty and the ff_1v89_85 figures
       with the fast one, each in its own session, and the flow prints the
       unconstrained endpoints.
     - rows logic_setup, logic_hold, logic_route and the project row
       logic_unconstrained.

Review of the drawn comparator, the model and the logic
-------------------------------------------------------

A review of main at commit 7cc2ef9 read the drawn comparator, the model, the
logic and the datasheet and reran parts of the adc bench and the model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1. ``.options bypass=1`` cleared six SAR registers at once in
       mid-decision (adc deck at tt_1v80_27, 26,981.4 ns), so the
       conversion of 465 took 16 cycles, and no row counted register
       changes between edges.
     - high
     - No deck that holds a latch or a flip-flop sets bypass. Every
       whole-converter bench saves the registers and prints
       register_upsets, the dp, dn, done, data and eoc changes that no
       ready, done, track or reset edge explains.
     - rows adc_upsets, metastable_upsets, startup_upsets,
       shortclock_upsets and sine_upsets (limit 0) and cycles_max. The
       bypass deck of commit 701a229 printed 6 upsets and 16 cycles at
       tt_1v80_27, and the clean-clone CI run of commit 182a056 the same
       codes, 11 cycles and no upset at every corner (design note on extra
       comparator cycles); the unit tests of the upset count in
       tests/test_measure.py.
   * - H2. data_to_eoc kept only the data edges up to eoc, so data that
       moved after eoc could not fail data_before_eoc.
     - medium
     - The adc bench takes the last data change between a sampling edge and
       the next one and reports eoc minus that change, negative when data
       moved after eoc.
     - tests of ``measure.data_to_eoc`` on made-up records in
       tests/test_measure.py, one with data moving after eoc; the planted
       fault tests/faults/data_load_at_eoc.patch (data loaded at eoc),
       caught by logic_bench (192 errors when run on a copy).
   * - H3. At ss_1v71_m40 the offset sigma and the trim reach leave about
       1 % of parts beyond the reach, which 20 seeds can't show.
     - medium
     - The README and the datasheet give the expected share of parts that
       the trim can't bring within 1.5 mV at each corner, from normal tails
       (``trim.untrimmable_share``). One attempt with the integration
       capacitors of the trim units' device type made the step's spread
       over the corners wider, so the circuit was kept.
     - design note on the trim reach at the slow corner; unit tests in
       tests/test_trim.py.
   * - H4. The model's testbench stepped the sine every 100 ns and the
       switch's block run had neither the DAC nor the track-clock generator,
       so the model lagged the transistors and differed by up to 5 LSB on a
       fast sine.
     - high
     - The model's input carries its slope and is tracked as a first-order
       lag. The switch deck drives track from the track-clock generator and
       loads the plates with the DAC and its drivers.
     - row model_sine_agreement (sine bench, four zero-crossing samples at
       tt_1v80_27, 0 LSB in the CI run of commit 182a056) and ``make
       sine-sinad`` (64 samples, 1 LSB at most at tt_1v80_27 and
       ss_1v71_m40, transistor SINAD 61.93 and 62.08 dB; design note on
       the model sampling on a fast sine).
   * - H5. ``make adc-typ`` printed nothing for about 40 CPU minutes.
     - low
     - The target runs the 32 inputs in eight decks of four, four at a
       time, and prints each deck's codes as it ends. CI keeps one deck.
     - ``make adc-typ`` on commit e5ac945 (32 codes right, 11 cycles each,
       no upset).
   * - CPU. Without bypass CI would cost about 340 CPU minutes, over the
       260 that leave room for the drawn DAC.
     - high
     - The trim decks load the comparator with the plate capacitance, the
       trim searches and trim_steps bisect near known values, the model's
       seeds share their corner's block runs, and the metastable search
       aims each run from the decision times.
     - the clean-clone CI run of commit 182a056, 256.6 CPU minutes (design
       note on CI CPU time).
   * - H6. The comparator's layout script carries a small channel router.
     - low
     - None now. It passes DRC and LVS, and the DAC's script will draw its
       straps where they go.
     - none
   * - The half-delay run of the model fails dnl and missing_codes at
       ss_1v71_m40 but not sndr.
     - note
     - None needed. That failure is the evidence that the DAC's dynamic
       error reaches the model, and the short-delay run shows sndr failing
       once the error reaches the sine's codes.
     - ``make model-fft-half-delay`` and ``make model-fft-short-delay``
       (design note on the model SNDR against the DAC delay).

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
       offset against common mode in the comparator bench.
   * - R2. A 5 V oxide switch barely conducts at ss_1v71_m40 with a 1.2 V
       input, and a p-well left on the input during hold forward-biases the
       top-plate junction.
     - high
     - 1.8 V NMOS in an isolated p-well over deep n-well, p-well on the input
       while tracking and on vss while holding, make before break.
     - switch settling bench at ss_1v71_m40, hold bench at ff_1v89_85.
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
     - short-clock run at tt_1v80_27 (edge swept across the conversion at
       ss_1v71_m40 *later*); logic bench (*later*).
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
     - Open. The boot capacitor's bottom plate is now released only after the
       gate has charged, which removed the undershoot at the rising edge of
       track. The falling edge still pushes the release node (trackd) about
       0.4 V below vss, so 2.09 V to 2.14 V remains across one pair at the
       three corners (switch_settle bench in the CI run of 2026-12-25, on the
       schematic).
     - switch settling bench, ``vmax_pair`` in the project's own row
       switch_stress, which stands unmet in ``signoff/pending``.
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

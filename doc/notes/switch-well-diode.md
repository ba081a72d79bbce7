# Well diode stalls the transient

## What failed

The first switch transient at tt_1v80_27 stopped at the rising edge of track with "Timestep too small". A deck holding one sky130_fd_pr__diode_pw2nd_05v5 (area 25 µm², driven through 10 kΩ) fails the same way at every corner, so the switch was not at fault.

## Cause

The kit subcircuit sets its series resistance to rs_int = 981e-12 and ngspice scales it by the instance area. The resulting internal node has a conductance near 1e10 S, and the junction current becomes numerical noise of a few µA from one timepoint to the next. Whether a run survives depends on the area and on the waveform, so a larger well is no cure.

## Fix

Both well diodes in ht_sample_switch pass rs_int=0 on the instance (the kit's own ESD diode wrapper does the same). The schematic overrides the symbol's format to add it. The junction capacitance and leakage are unchanged, and the removed resistance is far below anything else in series with the well. You will meet the same failure in any block that uses this diode without the override.

#!/usr/bin/env python3
# Near-metastable LSB decision

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import converter, measure  # noqa: E402
from hydrotrim.metastable import bracket_width, next_residue, regeneration  # noqa: E402

TARGET_CODE = 600
BRACKET = 16e-6
MAX_RUNS = 10
TRIP_STEPS = 13
TRIP_CLOCK = 5.1e-9

# Release reset at 50 ns and sample after 300 ns of tracking, then keep the 1 MHz period, so that the
# conversion under test and the track phase after it are timed as in use. The run stops at the next
# sampling edge, before the next conversion's first decisions.
RESET_RELEASE = 50e-9
CLOCK_RISE = 100e-9
SAMPLE = 400e-9
NEXT_SAMPLE = SAMPLE + converter.PERIOD
SAVES = ("v(xdut.top_p)", "v(xdut.top_n)", "v(xdut.outp)", "v(xdut.outn)")


def trip_deck(corner):
    # Bisect the comparator's trip point with the DAC as its load, in one ngspice session, and print
    # each step's ready time, which gives the latch's regeneration time constant.
    return f"""hydrotrim comparator trip point
{converter.includes(corner)}
.param vdiff=0
vvdd vdd 0 {corner.vdd}
vvref vref 0 {corner.vref}
vinp inp_source 0 {{{corner.vcm}+vdiff/2}}
vinn inn_source 0 {{{corner.vcm}-vdiff/2}}
rinp inp_source inp 100
rinn inn_source inn 100
vclk clk_comp 0 pulse(0 {corner.vdd} 5n 0.2n 0.2n 40n 100n)
{converter.trim_sources(corner, 16)}
xdac inp inn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vdd 0 ht_cdac
xcomparator inp inn clk_comp {" ".join(converter.TRIM)} outp outn ready vdd 0 ht_comparator
cload_outp outp 0 10f
cload_outn outn 0 10f
.tran 0.05n 40n
.control
set num_threads=1
let low = -0.02
let high = 0.02
let step = 0
while step < {TRIP_STEPS}
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 0.05n 40n
  meas tran decision find v(outp) at=40n
  let ready_time = -1
  meas tran ready_time when v(ready)={corner.vdd / 2} rise=1
  echo trip_step $&middle $&ready_time
  if decision > {corner.vdd / 2}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2
echo trip_point $&trip
.endc
.end
"""


def read_trip(log_path):
    trip, steps = None, []
    for line in Path(log_path).read_text(errors="replace").splitlines():
        fields = line.split()
        try:
            if len(fields) == 2 and fields[0] == "trip_point":
                trip = float(fields[1])
            elif len(fields) == 3 and fields[0] == "trip_step":
                steps.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise measure.MeasurementError(f"{log_path}: garbled line: {line.strip()}") from None
    if trip is None:
        raise measure.MeasurementError(f"{log_path}: no trip point was printed")
    return trip, steps


def lsb_decision(corner, name):
    # Find the tenth decision of the first conversion and its surroundings.
    table = measure.read_table(corner.folder / f"{name}.txt", converter.vector_names(SAVES))
    time = table["time"]
    sample, next_sample = SAMPLE, NEXT_SAMPLE
    rises = measure.crossings(time, table["clk_comp"], corner.vdd / 2)
    rises = rises[(rises > sample) & (rises < next_sample)]
    if len(rises) < 10:
        raise measure.MeasurementError(f"{name}: only {len(rises)} decisions before the next sample")
    lsb = rises[9]
    residue = measure.value_at(time, table["top_p"] - table["top_n"], lsb - 0.5e-9)

    # Time each of the ten decisions from its clock edge to ready
    ready_rises = measure.crossings(time, table["ready"], corner.vdd / 2)
    decisions = measure.decision_times(rises[:10], ready_rises)
    lsb_bit = measure.read_code(table, next_sample - 20e-9, corner.vdd) & 1

    # Check that the LSB settled to a rail and the conversion ended in time
    after = (time > lsb) & (time < next_sample)
    settled = max(table["outp"][after].max(), table["outn"][after].max()) > 0.9 * corner.vdd
    eoc_rises = measure.crossings(time, table["eoc"], corner.vdd / 2)
    ended = bool(((eoc_rises > lsb) & (eoc_rises < next_sample)).any())
    track_rises = measure.crossings(time, table["track"], corner.vdd / 2)
    track_rises = track_rises[(track_rises > lsb) & (track_rises < next_sample)]
    track_ns = (next_sample - track_rises[0]) * 1e9 if len(track_rises) else 0.0

    # Lead of outp over ready, and how long outp holds after it
    outp_rises = measure.crossings(time, table["outp"], corner.vdd / 2)
    outp_falls = measure.crossings(time, table["outp"], corner.vdd / 2, rising=False)
    leads, holds = [], []
    for edge in ready_rises[(ready_rises > sample) & (ready_rises < next_sample)]:
        before = outp_rises[outp_rises < edge]
        if len(before) and edge - before[-1] < 20e-9:
            leads.append(edge - before[-1])
            later = outp_falls[outp_falls > edge]
            if len(later):
                holds.append(later[0] - edge)
    upsets = converter.count_upsets(table, corner.vdd, name)
    return residue, bool(settled and ended), track_ns, leads, holds, decisions, lsb_bit, upsets


def clock_source(corner):
    edges = [(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + 1e-9, corner.vdd), (SAMPLE, corner.vdd), (SAMPLE + 1e-9, 0),
             (SAMPLE + converter.PERIOD / 2, 0), (SAMPLE + converter.PERIOD / 2 + 1e-9, corner.vdd),
             (NEXT_SAMPLE, corner.vdd), (NEXT_SAMPLE + 1e-9, 0)]
    return "vclk clk_source 0 pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in edges) + ")"


def run_level(corner, run, level):
    name = f"metastable{run}"
    reset = (f"vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.12g} 0 {RESET_RELEASE + 1e-9:.12g} {corner.vdd})")
    deck = converter.converter_deck(
        corner, f"hydrotrim near-metastable LSB, run {run}", [level], NEXT_SAMPLE,
        clock=clock_source(corner), reset=reset, saves=SAVES, output=f"{name}.txt")
    converter.run_decks(corner.folder, {name: deck})
    residue, resolved, track_ns, leads, holds, decisions, lsb_bit, upsets = lsb_decision(corner, name)
    print(f"run {run}: input {level * 1e3:.6f} mV, LSB residue {residue * 1e6:+.2f} uV, LSB bit {lsb_bit}, "
          f"LSB decision {decisions[-1] * 1e9:.3f} ns, resolved {resolved}, track {track_ns:.1f} ns", flush=True)
    return {"level": level, "residue": residue, "resolved": resolved, "track_ns": track_ns, "leads": leads,
            "holds": holds, "decisions": decisions, "bit": lsb_bit, "upsets": upsets, "time": decisions[-1]}


def main():
    corner = converter.Corner()
    converter.run_decks(corner.folder, {"trip": trip_deck(corner)})
    trip, steps = read_trip(corner.folder / "trip.log")
    print(f"comparator trip point {trip * 1e6:.1f} uV at trim code 16")
    try:
        fit = regeneration(trip, [(level, time - TRIP_CLOCK) for level, time in steps])
        tau = fit["tau"]
        print(f"regeneration time constant {tau * 1e12:.1f} ps from {fit['points']} trip deck steps")
    except measure.MeasurementError as error:
        tau = None
        print(f"no regeneration time constant ({error}); the search bisects", flush=True)

    # Start on the code boundary moved by the trip point, since the residue follows the input. The
    # trip point after nine decisions differs from the trip deck's by tens of microvolts, so the
    # search then aims each run from the LSB bits and decision times of the runs before it.
    level = (TARGET_CODE + 1) * measure.lsb_volts(corner.vref) - corner.vref + trip
    runs = [run_level(corner, 0, level)]
    while bracket_width(runs) >= BRACKET:
        if len(runs) == MAX_RUNS:
            raise measure.MeasurementError(f"the trip point was not bracketed within {BRACKET * 1e6:.0f} uV "
                                           f"in {MAX_RUNS} runs")
        target = next_residue(runs, tau, BRACKET)

        # Move the input from the nearest run by the residue's measured slope
        nearest = min(runs, key=lambda run: abs(run["residue"] - target))
        highest = max(runs, key=lambda run: run["level"])
        lowest = min(runs, key=lambda run: run["level"])
        slope = 1.0
        if highest["level"] - lowest["level"] > 2e-6:
            slope = (highest["residue"] - lowest["residue"]) / (highest["level"] - lowest["level"])
            if not 0.5 < slope < 1.5:
                raise measure.MeasurementError(f"the LSB residue moves {slope:.3f} times the input")
        runs.append(run_level(corner, len(runs), nearest["level"] + (target - nearest["residue"]) / slope))

    below = max((run for run in runs if run["bit"] == 0), key=lambda run: run["residue"])
    above = min((run for run in runs if run["bit"] == 1), key=lambda run: run["residue"])
    if below["level"] > above["level"]:
        raise measure.MeasurementError("the LSB bit does not rise with the input")
    bracket = above["residue"] - below["residue"]

    # Report the slower of the two decisions that bracket the trip point
    tested = max(below, above, key=lambda run: run["decisions"][-1])
    decisions = tested["decisions"]
    print(f"runs = {len(runs)}")
    print(f"trip point inside the converter between {below['residue'] * 1e6:+.2f} and "
          f"{above['residue'] * 1e6:+.2f} uV")
    print(f"trip_shift_uv = {(0.5 * (below['residue'] + above['residue']) - trip) * 1e6:.2f}")
    print(f"overdrive_uv = {bracket * 1e6:.2f}")
    print(f"resolved = {int(tested['resolved'])}")
    print(f"register_upsets = {sum(run['upsets'] for run in runs)}")
    print(f"track_ns = {tested['track_ns']:.2f}")
    print(f"lsb_decision_ns = {decisions[-1] * 1e9:.3f}")
    print(f"other_decisions_median_ns = {float(np.median(decisions[:-1])) * 1e9:.3f}")
    if tested["leads"]:
        print(f"lead_ns = {min(tested['leads']) * 1e9:.3f}")
    if tested["holds"]:
        print(f"hold_ns = {min(tested['holds']) * 1e9:.3f}")


if __name__ == "__main__":
    converter.main_guard(main)

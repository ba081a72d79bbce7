# Near-metastable LSB search

import math

import pytest

from hydrotrim.measure import MeasurementError
from hydrotrim.metastable import (bracket_width, crossing_estimate, next_residue, regeneration, side_estimate,
                                  three_point_estimate)

TAU = 0.13e-9


def decide(residue, trip, low_intercept=11.35e-9, high_intercept=11.66e-9, tau=TAU):
    # A latch whose decision time grows as tau ln(1/distance), with its own constant on each side.
    bit = int(residue > trip)
    intercept = high_intercept if bit else low_intercept
    return {"residue": residue, "bit": bit, "time": intercept - tau * math.log(abs(residue - trip) * 1e6)}


def search(trip, start, tau=TAU, runs_allowed=10, latch_tau=TAU):
    runs = [decide(start, trip, tau=latch_tau)]
    while bracket_width(runs) >= 16e-6:
        if len(runs) == runs_allowed:
            return None
        runs.append(decide(next_residue(runs, tau, 16e-6), trip, tau=latch_tau))
    return runs


def test_regeneration_fit_finds_tau():
    trip = 0.7e-3
    steps = [(trip + sign * distance, 5e-9 - TAU * math.log(distance))
             for sign, distance in [(1, 3e-6), (-1, 20e-6), (1, 150e-6), (-1, 600e-6), (1, 5e-3)]]
    fit = regeneration(trip, steps)
    print(f"tau {fit['tau'] * 1e12:.2f} ps from {fit['points']} steps")
    assert fit["tau"] == pytest.approx(TAU, rel=1e-6)
    assert fit["points"] == 4


def test_regeneration_fit_fails_without_steps():
    with pytest.raises(MeasurementError):
        regeneration(0.0, [(1e-5, -1.0), (2e-5, -1.0), (5e-2, 1e-9)])
    with pytest.raises(MeasurementError):
        regeneration(0.0, [(1e-5, 1e-9), (2e-5, 2e-9), (4e-5, 3e-9)])


@pytest.mark.parametrize("side", [1, -1])
def test_side_estimate_cancels_the_intercept(side):
    trip = 612e-6
    runs = [decide(trip + side * 100e-6, trip), decide(trip + side * 30e-6, trip)]
    assert side_estimate(runs, TAU) == pytest.approx(trip, abs=1e-9)


@pytest.mark.parametrize("trip", [612e-6, 700e-6, 728e-6 + 5e-6, 800e-6, 540e-6])
def test_search_brackets_the_trip_point(trip):
    runs = search(trip, 728e-6)
    assert runs is not None
    print(f"trip {trip * 1e6:.1f} uV: {len(runs)} runs, residues "
          + ", ".join(f"{run['residue'] * 1e6:.1f}" for run in runs))
    below = max(run["residue"] for run in runs if run["bit"] == 0)
    above = min(run["residue"] for run in runs if run["bit"] == 1)
    assert below < trip < above
    assert above - below < 16e-6
    assert len(runs) <= 4


def test_search_bisects_without_tau():
    runs = search(612e-6, 728e-6, tau=None)
    assert runs is not None
    assert bracket_width(runs) < 16e-6


# The latch inside the converter regenerates faster than the trip deck's fit says
FAST = 0.6 * TAU


def test_crossing_estimate_needs_no_tau():
    trip = 708e-6
    below = [decide(trip - distance, trip, tau=FAST) for distance in (31e-6, 19e-6)]
    above = [decide(trip + distance, trip, tau=FAST) for distance in (9e-6, 270e-6)]
    assert side_estimate(above, TAU) < trip - 20e-6
    assert crossing_estimate(below, above, TAU) == pytest.approx(trip, abs=1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_three_point_estimate_needs_no_tau(side):
    trip = 708e-6
    runs = [decide(trip + side * distance, trip, tau=FAST) for distance in (300e-6, 120e-6, 8e-6)]
    assert three_point_estimate(runs, TAU) == pytest.approx(trip, abs=1e-9)


def test_fits_refuse_runs_that_decided_close_together():
    # 40 uV apart at 300 uV, the two far runs differ by a few picoseconds, which timing error can swamp
    trip = 708e-6
    runs = [decide(trip + distance, trip, tau=FAST) for distance in (311e-6, 271e-6, 8e-6)]
    assert three_point_estimate(runs, TAU) is None
    below = [decide(trip - distance, trip, tau=FAST) for distance in (60e-6, 20e-6)]
    assert crossing_estimate(below, runs[:2], TAU) is None


def test_three_point_estimate_refuses_times_without_curvature():
    runs = [{"residue": residue, "bit": 1, "time": 11e-9 - 1e-3 * residue} for residue in (900e-6, 800e-6, 750e-6)]
    assert three_point_estimate(runs, TAU) is None


def test_overshooting_estimate_is_pulled_back_into_the_bracket():
    # A far pair above places the trip point below the run that already gave an LSB of 0.
    trip = 708e-6
    runs = [decide(trip + 311e-6, trip, tau=FAST), decide(trip + 271e-6, trip, tau=FAST),
            decide(trip - 32e-6, trip, tau=FAST)]
    low, high = runs[2]["residue"], runs[1]["residue"]
    assert side_estimate(runs[:2], TAU) < low
    target = next_residue(runs, TAU, 16e-6)
    print(f"bracket {low * 1e6:.1f} to {high * 1e6:.1f} uV, next run at {target * 1e6:.1f} uV")
    assert low < target < low + 0.2 * (high - low)


@pytest.mark.parametrize("shift", [-310e-6, -150e-6, -60e-6, 60e-6, 150e-6, 310e-6])
def test_search_with_a_faster_latch(shift):
    trip = 728e-6 + shift + 0.37e-6
    runs = search(trip, 728e-6, latch_tau=FAST)
    assert runs is not None
    print(f"trip {trip * 1e6:.1f} uV: {len(runs)} runs, residues "
          + ", ".join(f"{run['residue'] * 1e6:.1f}" for run in runs))
    assert bracket_width(runs) < 16e-6
    assert len(runs) <= 7


def test_long_extrapolation_stops_short():
    # Two runs 40 uV apart, 230 uV above the trip point, with the trip deck's time constant too large
    trip = 712e-6
    runs = [decide(trip + 233e-6, trip, tau=FAST), decide(trip + 193e-6, trip, tau=FAST)]
    reach = runs[1]["residue"] - side_estimate(runs, TAU)
    target = next_residue(runs, TAU, 16e-6)
    print(f"estimate {reach * 1e6:.1f} uV below the nearest run, next run {(target - trip) * 1e6:+.1f} uV "
          "from the trip point")
    assert reach > 240e-6
    assert trip < target < runs[1]["residue"]

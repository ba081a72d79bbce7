# Near-metastable LSB search

import math

import pytest

from hydrotrim.measure import MeasurementError
from hydrotrim.metastable import bracket_width, next_residue, regeneration, side_estimate

TAU = 0.13e-9


def decide(residue, trip, low_intercept=11.35e-9, high_intercept=11.66e-9, tau=TAU):
    # A latch whose decision time grows as tau ln(1/distance), with its own constant on each side.
    bit = int(residue > trip)
    intercept = high_intercept if bit else low_intercept
    return {"residue": residue, "bit": bit, "time": intercept - tau * math.log(abs(residue - trip) * 1e6)}


def search(trip, start, tau=TAU, runs_allowed=10):
    runs = [decide(start, trip)]
    while bracket_width(runs) >= 16e-6:
        if len(runs) == runs_allowed:
            return None
        runs.append(decide(next_residue(runs, tau, 16e-6), trip))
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

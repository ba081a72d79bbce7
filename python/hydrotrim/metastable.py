# Near-metastable LSB search

import math

import numpy as np

from hydrotrim.measure import MeasurementError

# Bisection steps of the trip deck that lie this close to its trip point fit the regeneration law
FIT_NEAR = 2e-6
FIT_FAR = 1e-3

# A run aims this far past the estimated trip point, never closer than CLOSEST, and a run on the
# same side as all before it moves by a quarter of FIRST_STEP to LARGEST_STEP
MARGIN = 6e-6
CLOSEST = 2e-6
FIRST_STEP = 40e-6
LARGEST_STEP = 300e-6


def regeneration(trip, steps, near=FIT_NEAR, far=FIT_FAR):
    # Fit decision time = intercept - tau ln|input - trip| to (input, decision time) pairs.
    # A step that never decided carries a negative time and is left out.
    points = [(math.log(abs(level - trip)), time) for level, time in steps
              if time > 0 and near < abs(level - trip) < far]
    if len(points) < 3:
        raise MeasurementError(f"only {len(points)} trip deck steps within {far * 1e6:.0f} uV of the trip point")
    logs, times = np.array(points).T
    slope, intercept = np.polyfit(logs, times, 1)
    if not -slope > 0:
        raise MeasurementError(f"decision time does not grow towards the trip point (slope {slope:.3g} s)")
    return {"tau": float(-slope), "intercept": float(intercept), "points": len(points)}


def side_estimate(runs, tau):
    # Place the trip point from the two runs nearest to it on one side. The decision time grows as
    # tau ln(1/distance) plus a constant, which differs between the two sides and cancels here.
    if tau is None or len(runs) < 2:
        return None
    side = 1 if runs[0]["bit"] else -1
    nearest, other = sorted(runs, key=lambda run: side * run["residue"])[:2]
    ratio = math.exp((nearest["time"] - other["time"]) / tau)
    if not ratio > 1.02:
        return None
    return nearest["residue"] - side * abs(other["residue"] - nearest["residue"]) / (ratio - 1)


def bracket_width(runs):
    below = [run["residue"] for run in runs if run["bit"] == 0]
    above = [run["residue"] for run in runs if run["bit"] == 1]
    return min(above) - max(below) if below and above else math.inf


def next_residue(runs, tau, bracket, margin=MARGIN, closest=CLOSEST, first_step=FIRST_STEP,
                 largest_step=LARGEST_STEP):
    # Aim the next run just past the estimated trip point, on the side whose nearest run lies
    # farther from it, and keep it inside the bracket so that every run narrows it.
    below = [run for run in runs if run["bit"] == 0]
    above = [run for run in runs if run["bit"] == 1]
    estimates = [found for found in (side_estimate(below, tau), side_estimate(above, tau)) if found is not None]
    if below and above:
        low = max(run["residue"] for run in below)
        high = min(run["residue"] for run in above)
        width = high - low
        trip = sum(estimates) / len(estimates) if estimates else 0.5 * (low + high)

        # Bisect when the estimate is outside the bracket or the last aimed run halved nothing
        if not low < trip < high or width > 0.5 * bracket_width(runs[:-1]):
            return 0.5 * (low + high)
        if trip - low > high - trip:
            target = trip - min(margin, max(0.85 * bracket - (high - trip), closest))
        else:
            target = trip + min(margin, max(0.85 * bracket - (trip - low), closest))
        return min(max(target, low + 0.05 * width), high - 0.05 * width)

    # Step past the estimate towards the other side, or by the first step while one run is known
    side = 1 if above else -1
    nearest = min(run["residue"] for run in above) if above else max(run["residue"] for run in below)
    step = side * (nearest - estimates[0]) + margin if estimates else first_step
    if len(runs) > 1 and not estimates:
        step = 2 * abs(runs[-1]["residue"] - runs[-2]["residue"])
    return nearest - side * min(max(step, first_step / 4), largest_step)

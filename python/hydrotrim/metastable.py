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

# Runs whose decision times differ by less than SPREAD tau are too close to be paired. The fits of
# the converter's own time constant need FIT_SPREAD tau between each pair they use, because a few
# picoseconds of timing error move them far, and are trusted within TAU_RANGE times the trip deck's.
SPREAD = 0.02
FIT_SPREAD = 0.25
TAU_RANGE = 4.0

# An estimate beyond the bracket is brought back inside it by this share of its width
PULL_BACK = 0.125

# A step from the trip deck's time constant that reaches farther than REACH times the spacing of
# the two runs it came from goes only SHORTEN of the way
REACH = 6.0
SHORTEN = 0.5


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


def nearest_runs(runs, count):
    side = 1 if runs[0]["bit"] else -1
    return sorted(runs, key=lambda run: side * run["residue"])[:count]


def apart(nearer, farther, tau, spread=SPREAD):
    return nearer["time"] - farther["time"] > spread * tau


def side_estimate(runs, tau):
    # Place the trip point from the two runs nearest to it on one side. The decision time grows as
    # tau ln(1/distance) plus a constant, which differs between the two sides and cancels here.
    if tau is None or len(runs) < 2:
        return None
    side = 1 if runs[0]["bit"] else -1
    nearest, other = nearest_runs(runs, 2)
    if not apart(nearest, other, tau):
        return None
    ratio = math.exp((nearest["time"] - other["time"]) / tau)
    return nearest["residue"] - side * abs(other["residue"] - nearest["residue"]) / (ratio - 1)


def solve_down(function, small, large, steps=200):
    # Geometric bisection for the root of a function that falls from positive to negative
    for _ in range(steps):
        middle = math.sqrt(small * large)
        if function(middle) > 0:
            small = middle
        else:
            large = middle
    return math.sqrt(small * large)


def three_point_estimate(runs, tau):
    # Fit the trip point and the time constant to the three runs nearest to it on one side, so that
    # the trip deck's time constant is not needed. None where the times do not fit one law.
    if tau is None or len(runs) < 3:
        return None
    side = 1 if runs[0]["bit"] else -1
    first, second, third = nearest_runs(runs, 3)
    if not (apart(first, second, tau, FIT_SPREAD) and apart(second, third, tau, FIT_SPREAD)):
        return None
    ratio = (first["time"] - second["time"]) / (second["time"] - third["time"])
    to_second = abs(second["residue"] - first["residue"])
    to_third = abs(third["residue"] - first["residue"])

    def excess(distance):
        return (math.log((distance + to_second) / distance)
                / math.log((distance + to_third) / (distance + to_second)) - ratio)

    small, large = 1e-6 * to_third, 1e3 * to_third
    if not excess(small) > 0 > excess(large):
        return None
    distance = solve_down(excess, small, large)
    fitted = (first["time"] - second["time"]) / math.log((distance + to_second) / distance)
    if not tau / TAU_RANGE < fitted < tau * TAU_RANGE:
        return None
    return first["residue"] - side * distance


def crossing_estimate(below, above, tau):
    # With two runs on each side, take the time constant at which both sides place the trip point
    # at the same input. The fit needs no time constant from the trip deck.
    if tau is None or len(below) < 2 or len(above) < 2:
        return None
    low, lower = nearest_runs(below, 2)
    high, higher = nearest_runs(above, 2)
    if not (apart(low, lower, tau, FIT_SPREAD) and apart(high, higher, tau, FIT_SPREAD)):
        return None

    def places(guess):
        up = high["residue"] - (higher["residue"] - high["residue"]) / math.expm1((high["time"] - higher["time"]) / guess)
        down = low["residue"] + (low["residue"] - lower["residue"]) / math.expm1((low["time"] - lower["time"]) / guess)
        return up, down

    def gap(guess):
        up, down = places(guess)
        return up - down

    fitted = solve_down(gap, tau / TAU_RANGE, tau * TAU_RANGE)
    if not (gap(tau / TAU_RANGE) > 0 > gap(tau * TAU_RANGE)):
        return None
    return 0.5 * sum(places(fitted))


def estimate(runs, tau):
    # Trip point from one side, from its three nearest runs where they fit, else from its two
    found = three_point_estimate(runs, tau) if runs else None
    return found if found is not None else side_estimate(runs, tau) if runs else None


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
    estimates = [found for found in (estimate(below, tau), estimate(above, tau)) if found is not None]
    if below and above:
        low = max(run["residue"] for run in below)
        high = min(run["residue"] for run in above)
        width = high - low

        # Bisect when two runs in a row failed to halve the bracket
        if len(runs) > 2 and width > 0.5 * bracket_width(runs[:-2]):
            return 0.5 * (low + high)

        # Prefer the fit over both sides; a one-sided estimate that overshoots the bracket is brought
        # back inside it instead of being dropped, since it still tells which end is nearer.
        trip = crossing_estimate(below, above, tau)
        if trip is None:
            if not estimates:
                return 0.5 * (low + high)
            trip = sum(estimates) / len(estimates)
            if not low < trip < high:
                trip = min(max(trip, low + PULL_BACK * width), high - PULL_BACK * width)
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

    # Stop short of a long extrapolation with the trip deck's time constant. Its error grows with the
    # step, and a third run on the same side lets the search fit the converter's own time constant.
    if estimates and three_point_estimate(runs, tau) is None:
        closer, farther = nearest_runs(runs, 2)
        if step > REACH * abs(farther["residue"] - closer["residue"]):
            step *= SHORTEN
    return nearest - side * min(max(step, first_step / 4), largest_step)

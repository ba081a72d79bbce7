# Comparator trim tester steps

import math
import re

BITS = 5
CODES = 1 << BITS
MIDDLE = CODES // 2

# trim pins from the deck parameter code, one source a bit
TRIM_SOURCES = """\
vt4 trim4 vss dc {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 vss dc {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 vss dc {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 vss dc {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 vss dc {vdd*(code - 2*floor(code/2))}"""


class TrimError(Exception):
    pass


def search_code(decide, bits=BITS):
    # Keep a bit while the shorted-input decision is still 1, since MSB = 1 means raise the code.
    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def bisect_threshold(above, low, high, steps):
    # Halve the bracket on the decision at its middle; above(v) is true when outp = 1.
    if not low < high:
        raise TrimError(f"empty bracket {low} to {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if above(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def trim(decide, trip, bits=BITS):
    # trip(code, guess) measures the offset at a code; guess is where it should lie, or None.
    before = trip(1 << (bits - 1), None)
    code = search_code(decide, bits)
    after = trip(code, 0.0)
    return {"code": code, "offset_before": before, "offset_after": after}


def bisect_near(above, guess, window, steps, full, full_steps):
    # Bisect a narrow window around a guess, and the full bracket when the answer lies at its edge.
    resolution = 2 * window / (1 << steps)
    found = bisect_threshold(above, guess - window, guess + window, steps)
    if abs(found - guess) > window - 2 * resolution:
        return bisect_threshold(above, -full, full, full_steps), True
    return found, False


def offset_table(trip, guess_step, window, steps, full, full_steps, bits=BITS):
    # Bisect every code's trip point in a narrow window around the value that its neighbour predicts.
    # trip(code) returns above(v) for that code.
    codes = 1 << bits
    middle = codes >> 1
    offsets = {middle: bisect_threshold(trip(middle), -full, full, full_steps)}
    for direction in (1, -1):
        step = guess_step
        code = middle + direction
        while 0 <= code < codes:
            guess = offsets[code - direction] + direction * step
            found, widened = bisect_near(trip(code), guess, window, steps, full, full_steps)
            step = guess_step if widened else direction * (found - offsets[code - direction])
            offsets[code] = found
            code += direction
    return [offsets[code] for code in range(codes)]


def step_figures(offsets, bits=BITS):
    # Largest and smallest single step, and the reach on either side of the middle code.
    codes = 1 << bits
    middle = codes >> 1
    if len(offsets) != codes:
        raise TrimError(f"{len(offsets)} offsets for {codes} codes")
    if not all(math.isfinite(value) for value in offsets):
        raise TrimError("an offset is not a number")
    steps = [offsets[code + 1] - offsets[code] for code in range(codes - 1)]
    largest = max(range(codes - 1), key=lambda code: steps[code])
    return {
        "largest_step": steps[largest],
        "largest_from": largest,
        "smallest_step": min(steps),
        "middle_step": steps[middle - 1],
        "reach_down": offsets[middle] - offsets[0],
        "reach_up": offsets[codes - 1] - offsets[middle],
        "reach": min(offsets[middle] - offsets[0], offsets[codes - 1] - offsets[middle]),
    }


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_value(text, name):
    # Read exactly one "name = number" line; anything else is a failed simulation.
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise TrimError(f"no value for {name} in the simulation output")
    if len(found) > 1:
        raise TrimError(f"{len(found)} values for {name} in the simulation output")
    field = found[0]
    if not re.fullmatch(NUMBER, field):
        raise TrimError(f"{name} is not a number: {field[:40]}")
    value = float(field)
    if not math.isfinite(value):
        raise TrimError(f"{name} is {value}")
    return value


def untrimmable_share(sigma, offset_middle, reach_down, reach_up, largest_step, limit=1.5):
    # Expected share of parts that end beyond the limit after the search, from normal tails of the
    # offset before trim about the mismatch-free table. The search leaves less than one step inside
    # the reach, so with every step under the limit only the parts beyond a reach plus the limit fail.
    values = (sigma, offset_middle, reach_down, reach_up, largest_step, limit)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrimError("every input must be a finite number")
    if sigma <= 0 or reach_down <= 0 or reach_up <= 0 or limit <= 0:
        raise TrimError("sigma, both reaches and the limit must be positive")
    if largest_step >= limit:
        raise TrimError(f"a step of {largest_step} leaves parts inside the reach above the limit of {limit}")

    def above(threshold):
        return 0.5 * math.erfc(threshold / (sigma * math.sqrt(2)))

    # code 31 is chosen below the top of the reach, code 0 above its bottom
    lowest = offset_middle - reach_down
    highest = offset_middle + reach_up
    return {
        "beyond_reach": above(highest) + above(-lowest),
        "above_limit": above(highest + limit) + above(limit - lowest),
    }

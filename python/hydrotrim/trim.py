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


def search_from(decide, start, bits=BITS):
    # Find the code that search_code finds by stepping from a code near it, which takes fewer
    # decisions when the answer is a code or two away. The trip point rises with the code.
    code = start
    if decide(code):
        while code + 1 < 1 << bits and decide(code + 1):
            code += 1
        return code
    while code > 0:
        code -= 1
        if decide(code):
            return code
    return 0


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


def trim(decide, trip, step=None, spread=None, bits=BITS):
    # trip(code, guess, near, margin) measures the offset at a code. guess is where the offset should lie,
    # or None for the whole bracket, and near +- margin, where given, is where to look first.
    # The search runs first, because the code tells where the offsets before and after trim lie.
    middle = 1 << (bits - 1)
    code = search_code(decide, bits)
    if step is None:
        after = trip(code, 0.0)
        before = trip(middle, None)
    else:
        # The search leaves the offset within one step below zero, and each code moves it by about a step.
        after = trip(code, 0.0, -step, step)
        before = trip(middle, None, after + (middle - code) * step, step / 2 + spread * abs(middle - code))
    return {"code": code, "offset_before": before, "offset_after": after}


class Threshold:
    # Decisions at one code and condition, with the trip point's bracket that they have shown.
    # An input at or beyond a decided one is answered without a run, because the trip point is single.
    def __init__(self, above):
        self.above = above
        self.low = -math.inf
        self.high = math.inf
        self.runs = 0

    def __call__(self, differential):
        if differential >= self.high:
            return True
        if differential <= self.low:
            return False
        self.runs += 1
        if self.above(differential):
            self.high = differential
            return True
        self.low = differential
        return False


def bisect_grid(above, low, high, steps, near, cells):
    # Find the cell that bisect_threshold(above, low, high, steps) ends in, bisecting first only the
    # cells (a power of two) around near. Each end of that window is checked once the answer lies
    # beside it, and the whole bracket is bisected when the check fails, so the answer is the same.
    count = 1 << steps
    if cells >= count:
        return bisect_threshold(above, low, high, steps)
    if cells < 2 or cells & (cells - 1):
        raise TrimError(f"{cells} cells is not a power of two")
    width = (high - low) / count
    start = min(max(round((near - low) / width) - cells // 2, 0), count - cells)
    bottom, top = low + start * width, low + (start + cells) * width
    found = bisect_threshold(above, bottom, top, cells.bit_length() - 1)
    index = math.floor((found - bottom) / width)
    if index == 0 and start > 0 and above(bottom):
        return bisect_threshold(above, low, high, steps)
    if index == cells - 1 and start + cells < count and not above(top):
        return bisect_threshold(above, low, high, steps)
    return found


def bisect_near(above, guess, window, steps, full, full_steps, near=None, cells=None):
    # Bisect a narrow window around a guess, and the full bracket when the answer lies at its edge.
    # With near and cells, the window's bisection starts from that many of its cells around near.
    resolution = 2 * window / (1 << steps)
    if near is None:
        found = bisect_threshold(above, guess - window, guess + window, steps)
    else:
        found = bisect_grid(above, guess - window, guess + window, steps, near, cells)
    if abs(found - guess) > window - 2 * resolution:
        return bisect_threshold(above, -full, full, full_steps), True
    return found, False


def step_kind(lower):
    # Steps that flip the same bits of the bank are alike: count the trailing ones of the lower code.
    count = 0
    while lower & 1:
        lower >>= 1
        count += 1
    return count


def offset_table(trip, guess_step, window, steps, full, full_steps, bits=BITS, cells=None, middle_cells=None):
    # Bisect every code's trip point in a narrow window around the value that its neighbour predicts.
    # trip(code) returns above(v) for that code. With cells, each window's bisection starts from that
    # many of its cells around the last step of the same kind, and the middle code's from middle_cells
    # around zero. The windows and their grids stay the same.
    codes = 1 << bits
    middle = codes >> 1
    if middle_cells is None:
        offsets = {middle: bisect_threshold(trip(middle), -full, full, full_steps)}
    else:
        offsets = {middle: bisect_grid(trip(middle), -full, full, full_steps, 0.0, middle_cells)}
    kinds = {}
    for direction in (1, -1):
        step = guess_step
        code = middle + direction
        while 0 <= code < codes:
            kind = step_kind(min(code, code - direction))
            guess = offsets[code - direction] + direction * step
            near = offsets[code - direction] + direction * kinds.get(kind, step)
            found, widened = bisect_near(trip(code), guess, window, steps, full, full_steps,
                                         None if cells is None else near, cells)
            step = guess_step if widened else direction * (found - offsets[code - direction])
            if not widened:
                kinds[kind] = step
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

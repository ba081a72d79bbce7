# Comparator trim tester steps

import math
import re

BITS = 5
CODES = 1 << BITS
MIDDLE = CODES // 2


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
    before = trip(1 << (bits - 1))
    code = search_code(decide, bits)
    after = trip(code)
    return {"code": code, "offset_before": before, "offset_after": after}


def trim_span(trip, bits=BITS):
    # Measure the ends and both sides of the middle transition.
    top = (1 << bits) - 1
    middle = 1 << (bits - 1)
    offsets = {code: trip(code) for code in (0, middle - 1, middle, top)}
    step = max((offsets[top] - offsets[0]) / top, offsets[middle] - offsets[middle - 1])
    span = min(offsets[top] - offsets[middle], offsets[middle] - offsets[0])
    return {"step": step, "range": span, "offsets": offsets}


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

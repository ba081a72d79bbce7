# Figure lines printed by a simulator

import re

from hydrotrim.measure import MeasurementError


def count(text, name, source="log"):
    """The whole number printed exactly once as 'name = N'."""
    values = []
    for line in text.splitlines():
        if line.startswith(f"{name} ") or line.startswith(f"{name}="):
            match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
            if not match:
                raise MeasurementError(f"{source}: garbled line: {line.strip()[:80]}")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise MeasurementError(f"{source}: {name} printed {len(values)} times, expected once")
    return values[0]

# Converter measurements

import math

import numpy as np

BITS = 10
CODES = 1 << BITS


class MeasurementError(Exception):
    pass


def lsb_volts(vref=1.2):
    return 2.0 * vref / CODES


def ideal_code(differential, vref=1.2):
    code = math.floor(CODES * (differential + vref) / (2.0 * vref))
    return min(max(code, 0), CODES - 1)


def code_centre(code, vref=1.2):
    return (code + 0.5) * lsb_volts(vref) - vref


def worst_code_error(codes, ideal_codes):
    if len(codes) != len(ideal_codes) or not codes:
        raise MeasurementError(f"{len(codes)} codes against {len(ideal_codes)} ideal codes")
    worst = 0
    for code, ideal in zip(codes, ideal_codes):
        error = code - ideal
        if abs(error) > abs(worst):
            worst = error
    return worst


def read_table(path, names):
    # Read a wrdata file: each vector is written as a time column and a value column.
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"no simulation output {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, values))


def read_code(table, when, vdd, prefix="data"):
    code = 0
    for bit in range(BITS - 1, -1, -1):
        level = value_at(table["time"], table[f"{prefix}{bit}"], when)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"{prefix}{bit} is {level:.3f} V at {when * 1e9:.1f} ns, neither 0 nor 1")
        code = 2 * code + (1 if level >= 0.8 * vdd else 0)
    return code


def crossings(time, values, level, rising=True):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_power(mean_current, volts):
    # ngspice reports a source's current flowing into its positive node, so delivered power is -v*i.
    return -volts * mean_current


def decision_times(clock_rises, ready_rises):
    # Pair each comparator clock edge with the first ready edge after it and before the next clock edge.
    times = []
    for index, edge in enumerate(clock_rises):
        limit = clock_rises[index + 1] if index + 1 < len(clock_rises) else math.inf
        answers = ready_rises[(ready_rises > edge) & (ready_rises < limit)]
        if not len(answers):
            raise MeasurementError(f"no ready edge after the comparator clock edge at {edge * 1e9:.2f} ns")
        times.append(float(answers[0] - edge))
    return times


# Edges that may move each register, as (signal, rising); a change more than UPSET_WINDOW after
# the last such edge is an upset.
UPSET_WINDOW = 5e-9
SAR_CAUSES = {True: [("ready", True)], False: [("track", True), ("rst_n", False)]}
UPSET_CAUSES = {
    **{f"d{side}{bit}": SAR_CAUSES for side in "pn" for bit in range(9)},
    "done": SAR_CAUSES,
    **{f"data{bit}": {True: [("done", True)], False: [("done", True), ("rst_n", False)]} for bit in range(10)},
    "eoc": {True: [("ready", True)], False: [("track", False), ("done", False), ("rst_n", False)]},
}


def register_upsets(table, vdd, window=UPSET_WINDOW):
    # List the register changes that no clock, load, track or reset edge explains. Reset held low
    # explains any change.
    time = table["time"]
    level = vdd / 2
    missing = [name for name in list(UPSET_CAUSES) + ["ready", "track", "rst_n"] if name not in table]
    if missing:
        raise MeasurementError(f"the record lacks {', '.join(missing)}")
    causes = {}
    for name in ("ready", "track", "done", "rst_n"):
        for rising in (True, False):
            causes[name, rising] = crossings(time, table[name], level, rising)
    upsets = []
    for name, rules in UPSET_CAUSES.items():
        for rising, allowed in rules.items():
            edges = np.concatenate([causes[cause] for cause in allowed])
            for change in crossings(time, table[name], level, rising):
                if value_at(time, table["rst_n"], change) < level:
                    continue
                if not ((edges <= change) & (edges >= change - window)).any():
                    upsets.append((float(change), name, "rose" if rising else "fell"))
    return sorted(upsets)


def data_to_eoc(eoc_rises, data_changes, start, stop):
    # Time from the last data change of a conversion to its eoc rising edge, negative when data
    # moved after eoc rose. None when the conversion gave no eoc edge or left data as it was.
    eoc = eoc_rises[(eoc_rises > start) & (eoc_rises < stop)]
    moved = data_changes[(data_changes > start) & (data_changes < stop)]
    if not len(eoc) or not len(moved):
        return None
    return float(eoc[0] - moved.max())


def data_changes(table, vdd, prefix="data"):
    # Every crossing of every data bit, either way, in time order
    level = vdd / 2
    changes = [crossings(table["time"], table[f"{prefix}{bit}"], level, rising)
               for bit in range(BITS) for rising in (True, False)]
    return np.sort(np.concatenate(changes))

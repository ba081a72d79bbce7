# Code records

import numpy as np

from hydrotrim.measure import MeasurementError


def check_codes(codes, bits):
    # refuse all but whole codes in range
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("codes are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"expected a flat record of codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{np.count_nonzero(~np.isfinite(values))} codes are not finite")
    if np.any(values != np.round(values)):
        raise MeasurementError("codes are not whole numbers")
    top = (1 << bits) - 1
    if values.min() < 0 or values.max() > top:
        raise MeasurementError(f"codes run from {values.min():.0f} to {values.max():.0f}, outside 0 to {top}")
    return values


def read_codes(path):
    # read one code per line
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"no code file {path}: {error}") from None
    codes = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            codes.append(int(line))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a code: {line.strip()[:40]}") from None
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    return codes

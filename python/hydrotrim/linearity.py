# Code-density linearity

import numpy as np

from hydrotrim.codes import check_codes
from hydrotrim.measure import MeasurementError

MINIMUM_HITS = 8


def signed_worst(values):
    # keep the sign of the largest magnitude
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def ramp_figures(codes, bits=10, minimum_hits=MINIMUM_HITS):
    values = check_codes(codes, bits)
    size = 1 << bits

    # count the codes between the two end codes
    counts = np.bincount(values.astype(int), minlength=size)[1 : size - 1]
    inner = np.arange(1, size - 1)
    mean = counts.mean()
    if mean < minimum_hits:
        raise MeasurementError(
            f"the ramp hits each inner code {mean:.2f} times on average, fewer than {minimum_hits}")

    dnl = counts / mean - 1.0
    inl = np.cumsum(dnl)
    dnl_worst, dnl_index = signed_worst(dnl)
    inl_worst, inl_index = signed_worst(inl)
    return {
        "codes": inner,
        "counts": counts,
        "mean_hits": float(mean),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": dnl_worst,
        "dnl_code": int(inner[dnl_index]),
        "inl_lsb": inl_worst,
        "inl_code": int(inner[inl_index]),
        "dnl_max": float(dnl.max()),
        "dnl_min": float(dnl.min()),
        "inl_max": float(inl.max()),
        "inl_min": float(inl.min()),
        "missing_codes": [int(code) for code in inner[counts == 0]],
    }

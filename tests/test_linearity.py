# Code-density linearity tests

import numpy as np
import pytest

from hydrotrim import linearity
from hydrotrim.measure import MeasurementError

HITS = 100


def ramp(deviations, ends=500):
    # build a slow ramp from its histogram: HITS per inner code plus the given extra hits
    counts = np.full(1024, HITS)
    counts[0] = counts[1023] = ends
    for code, extra in deviations.items():
        counts[code] += extra
    return np.repeat(np.arange(1024), counts)


def check_known_pattern(module):
    print("histogram with DNL +0.6, -1 (missing) and +0.4")
    figures = module.ramp_figures(ramp({100: 60, 200: -HITS, 300: 40}))
    dnl = dict(zip(figures["codes"], figures["dnl"]))
    inl = dict(zip(figures["codes"], figures["inl"]))
    assert len(figures["dnl"]) == 1022 and figures["codes"][0] == 1 and figures["codes"][-1] == 1022
    assert figures["mean_hits"] == pytest.approx(HITS)
    assert dnl[100] == pytest.approx(0.6) and dnl[200] == pytest.approx(-1.0) and dnl[300] == pytest.approx(0.4)
    assert dnl[1] == pytest.approx(0.0) and dnl[150] == pytest.approx(0.0)
    assert inl[99] == pytest.approx(0.0) and inl[100] == pytest.approx(0.6) and inl[199] == pytest.approx(0.6)
    assert inl[200] == pytest.approx(-0.4) and inl[299] == pytest.approx(-0.4) and inl[300] == pytest.approx(0.0, abs=1e-12)
    assert inl[1022] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(-1.0) and figures["dnl_code"] == 200
    assert figures["inl_lsb"] == pytest.approx(0.6) and figures["inl_code"] == 100
    assert figures["missing_codes"] == [200]


def check_worst_both_orders(module):
    print("larger negative before and after a smaller positive")
    for deviations, dnl_worst, inl_worst in [
        ({50: -70, 500: 50, 800: 20}, -0.7, -0.7),
        ({50: 50, 500: -70, 800: 20}, -0.7, 0.5),
        ({50: -60, 300: 90, 600: -30}, 0.9, -0.6),
        ({50: 30, 300: -90, 600: 60}, -0.9, -0.6),
    ]:
        figures = module.ramp_figures(ramp(deviations))
        assert figures["dnl_lsb"] == pytest.approx(dnl_worst)
        assert figures["inl_lsb"] == pytest.approx(inl_worst)
        assert figures["missing_codes"] == []


def test_known_pattern():
    check_known_pattern(linearity)


def test_worst_in_both_orders():
    check_worst_both_orders(linearity)


def test_end_codes_left_out():
    figures = linearity.ramp_figures(ramp({}, ends=0))
    assert figures["missing_codes"] == []
    assert figures["dnl_lsb"] == pytest.approx(0.0)
    figures = linearity.ramp_figures(ramp({}, ends=5000))
    assert figures["dnl_lsb"] == pytest.approx(0.0)


def test_ramp_order_does_not_matter():
    codes = ramp({100: 60, 200: -HITS, 300: 40})
    shuffled = np.random.default_rng(1).permutation(codes)
    assert linearity.ramp_figures(shuffled)["dnl_lsb"] == pytest.approx(-1.0)


@pytest.mark.parametrize(
    "codes",
    [
        [],
        np.append(ramp({}), np.nan),
        np.append(ramp({}), 512.5),
        np.append(ramp({}), 1024),
        np.append(ramp({}), -1),
        ["1", "two"] * 5000,
        np.arange(1024),
        np.repeat(np.arange(1024), 7),
        np.repeat(np.arange(512), 15),
    ],
)
def test_bad_record_raises(codes):
    with pytest.raises(MeasurementError):
        linearity.ramp_figures(codes)


def test_half_range_ramp_is_long_enough_but_misses_codes():
    figures = linearity.ramp_figures(np.repeat(np.arange(512), 17))
    assert figures["missing_codes"] == list(range(512, 1023))

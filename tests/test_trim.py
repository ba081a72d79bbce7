# Trim tester steps

import pytest

from hydrotrim.trim import (
    CODES,
    TrimError,
    bisect_threshold,
    parse_value,
    search_code,
    trim,
    trim_span,
)

UNEVEN = [1.0, 1.3, 0.8, 1.1, 1.4, 0.9, 1.2, 1.0] * 4


def comparator(start_mv, steps=UNEVEN):
    # Build a monotonic offset table and the two tester probes around it.
    offsets = [start_mv]
    for step in steps[: CODES - 1]:
        offsets.append(offsets[-1] + step)

    def decide(code):
        return 0.0 > offsets[code]

    def trip(code):
        return bisect_threshold(lambda v: v > offsets[code], -80.0, 80.0, 24)

    return offsets, decide, trip


def best_sign_code(offsets):
    negative = [code for code, offset in enumerate(offsets) if offset < 0]
    return max(negative) if negative else 0


@pytest.mark.parametrize("start_mv", [-17.3, -9.05, -0.4, -30.0 + 0.05 * 7])
def test_search_lands_beside_zero(start_mv):
    offsets, decide, trip = comparator(start_mv)
    result = trim(decide, trip)
    print(f"start {start_mv} mV: code {result['code']}, after {result['offset_after']:.3f} mV")
    assert result["code"] == best_sign_code(offsets)
    assert abs(result["offset_after"]) <= max(UNEVEN) + 1e-4
    assert result["offset_before"] == pytest.approx(offsets[16], abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_both_signs_of_offset(sign):
    # Shift the table so that the untrimmed offset takes either sign.
    offsets = [(code - 16) * 1.1 + sign * 3.25 for code in range(CODES)]
    decide = lambda code: 0.0 > offsets[code]
    trip = lambda code: bisect_threshold(lambda v: v > offsets[code], -80.0, 80.0, 24)
    result = trim(decide, trip)
    print(f"sign {sign}: before {result['offset_before']:.2f} mV, code {result['code']}")
    assert result["offset_before"] * sign > 0
    assert result["code"] == best_sign_code(offsets)
    assert abs(result["offset_after"]) <= 1.1 + 1e-4


def test_offset_beyond_the_top_gives_code_31():
    offsets, decide, _ = comparator(-60.0)
    assert offsets[-1] < 0
    assert search_code(decide) == CODES - 1


def test_offset_beyond_the_bottom_gives_code_0():
    offsets, decide, _ = comparator(+5.0)
    assert offsets[0] > 0
    assert search_code(decide) == 0


def test_span_of_a_linear_trim():
    step = 1.2
    _, _, trip = comparator(-16 * step, [step] * (CODES - 1))
    span = trim_span(trip)
    print(f"step {span['step']:.4f} mV, range {span['range']:.3f} mV")
    assert span["step"] == pytest.approx(step, abs=1e-4)
    assert span["range"] == pytest.approx(15 * step, abs=1e-3)


def test_span_sees_a_large_middle_step():
    steps = [1.0] * (CODES - 1)
    steps[15] = 2.5
    _, _, trip = comparator(-16.0, steps)
    assert trim_span(trip)["step"] == pytest.approx(2.5, abs=1e-4)


def test_bisection_resolution():
    assert bisect_threshold(lambda v: v > 0.01234, -0.08, 0.08, 20) == pytest.approx(0.01234, abs=2e-7)
    with pytest.raises(TrimError):
        bisect_threshold(lambda v: True, 0.1, 0.1, 10)


def test_parser_reads_one_value():
    assert parse_value("x\nsign = -1.25e-01\nmore\n", "sign") == -0.125
    assert parse_value("  sign =  3\n", "sign") == 3.0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Error: no such vector sign\n",
        "sign = nan\n",
        "sign = inf\n",
        "sign = 1.2.3\n",
        "sign = ****\n",
        "sign =\n",
        "sign = 1.0e-3\nsign = 2.0e-3\n",
        "design = 1.0\n",
    ],
)
def test_parser_raises_on_bad_output(text):
    with pytest.raises(TrimError):
        parse_value(text, "sign")

# Trim tester steps

import pytest

from hydrotrim.trim import (
    CODES,
    Threshold,
    TrimError,
    bisect_grid,
    bisect_near,
    bisect_threshold,
    parse_value,
    offset_table,
    search_code,
    search_from,
    step_figures,
    trim,
    untrimmable_share,
)

UNEVEN = [1.0, 1.3, 0.8, 1.1, 1.4, 0.9, 1.2, 1.0] * 4


def comparator(start_mv, steps=UNEVEN):
    # Build a monotonic offset table and the two tester probes around it.
    offsets = [start_mv]
    for step in steps[: CODES - 1]:
        offsets.append(offsets[-1] + step)

    def decide(code):
        return 0.0 > offsets[code]

    def trip(code, guess=None, near=None, margin=None):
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
    trip = lambda code, guess=None, near=None, margin=None: bisect_threshold(lambda v: v > offsets[code], -80.0, 80.0, 24)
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


def table_probe(offsets, calls=None):
    # Decide against a known offset table, noting each bracket that the search opens.
    def trip(code):
        def above(v):
            if calls is not None:
                calls.append((code, v))
            return v > offsets[code]
        return above
    return trip


def test_table_of_a_linear_trim():
    step = 1.2
    offsets, _, _ = comparator(-16 * step + 0.37, [step] * (CODES - 1))
    table = offset_table(table_probe(offsets), 1.0, 2.0, 12, 64.0, 20)
    figures = step_figures(table)
    print(f"step {figures['largest_step']:.4f} mV, reach {figures['reach']:.3f} mV")
    assert table == pytest.approx(offsets, abs=1e-3)
    assert figures["largest_step"] == pytest.approx(step, abs=1e-3)
    assert figures["smallest_step"] == pytest.approx(step, abs=1e-3)
    assert figures["reach_down"] == pytest.approx(16 * step, abs=1e-3)
    assert figures["reach_up"] == pytest.approx(15 * step, abs=1e-3)
    assert figures["reach"] == pytest.approx(15 * step, abs=1e-3)


def test_table_sees_a_large_middle_step():
    steps = [1.0] * (CODES - 1)
    steps[15] = 2.5
    offsets, _, _ = comparator(-16.0, steps)
    figures = step_figures(offset_table(table_probe(offsets), 1.0, 0.8, 10, 64.0, 20))
    assert figures["largest_step"] == pytest.approx(2.5, abs=1e-2)
    assert figures["largest_from"] == 15
    assert figures["middle_step"] == pytest.approx(2.5, abs=1e-2)


def test_table_falls_back_to_the_full_bracket():
    # A jump far outside the narrow window must still be found.
    steps = [1.0] * (CODES - 1)
    steps[20] = 9.0
    steps[3] = 7.0
    offsets, _, _ = comparator(-16.0, steps)
    table = offset_table(table_probe(offsets), 1.0, 1.0, 10, 64.0, 20)
    assert table == pytest.approx(offsets, abs=1e-2)


@pytest.mark.parametrize("target, widened", [(0.37, False), (-0.81, False), (5.2, True), (-40.0, True)])
def test_bisect_near(target, widened):
    found, wide = bisect_near(lambda v: v > target, 0.0, 1.0, 10, 64.0, 20)
    print(f"target {target}: found {found:.4f}, widened {wide}")
    assert found == pytest.approx(target, abs=2e-3)
    assert wide == widened


@pytest.mark.parametrize("order", [1, -1])
def test_reach_takes_the_smaller_side(order):
    # Unequal reaches in both orders: the smaller one is reported.
    steps = [1.0] * 15 + [1.0] + [0.8] * 15
    if order < 0:
        steps = steps[::-1]
    offsets, _, _ = comparator(0.0, steps)
    figures = step_figures(offsets)
    assert figures["reach"] == pytest.approx(min(figures["reach_down"], figures["reach_up"]))
    assert figures["reach"] == pytest.approx(12.0 if order > 0 else 13.0, abs=1e-9)


def test_largest_step_in_both_orders():
    steps = [1.0] * (CODES - 1)
    steps[4] = 1.4
    steps[27] = 1.3
    offsets, _, _ = comparator(0.0, steps)
    assert step_figures(offsets)["largest_from"] == 4
    steps[4], steps[27] = 1.3, 1.4
    offsets, _, _ = comparator(0.0, steps)
    assert step_figures(offsets)["largest_from"] == 27


@pytest.mark.parametrize("offsets", [[0.0] * 31, [0.0] * 33, [float("nan")] + [0.0] * 31])
def test_step_figures_reject_a_bad_table(offsets):
    with pytest.raises(TrimError):
        step_figures(offsets)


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


def test_threshold_answers_what_earlier_decisions_settle():
    runs = []
    above = Threshold(lambda v: runs.append(v) or v > 0.3)
    assert above(1.0) and not above(0.0)
    assert above(2.0) and not above(-1.0) and above(1.0)
    assert runs == [1.0, 0.0]
    assert above.runs == 2


@pytest.mark.parametrize("target", [-63.9, -12.34, -0.01, 0.0625, 3.3, 17.77, 63.9])
@pytest.mark.parametrize("near", [-20.0, 0.0, 3.0])
def test_bisect_grid_ends_where_the_whole_bisection_does(target, near):
    # Whether the target lies inside the first window or not, the cell is the same.
    whole = bisect_threshold(lambda v: v > target, -64.0, 64.0, 10)
    calls = []
    found = bisect_grid(lambda v: calls.append(v) or v > target, -64.0, 64.0, 10, near, 32)
    print(f"target {target}, near {near}: {found:.4f} in {len(calls)} decisions")
    assert found == pytest.approx(whole, abs=1e-9)


def test_bisect_grid_costs_less_near_its_guess():
    calls = []
    bisect_grid(lambda v: calls.append(v) or v > 1.01, -64.0, 64.0, 10, 1.0, 16)
    assert len(calls) == 4


def test_bisect_grid_refuses_a_window_that_is_no_power_of_two():
    with pytest.raises(TrimError):
        bisect_grid(lambda v: v > 0, -1.0, 1.0, 10, 0.0, 12)


@pytest.mark.parametrize("start", [0, 5, 16, 30, 31])
@pytest.mark.parametrize("start_mv", [-60.0, -17.3, -0.4, 5.0])
def test_search_from_a_nearby_code_finds_the_search_code(start, start_mv):
    offsets, decide, _ = comparator(start_mv)
    assert search_from(decide, start) == search_code(decide)


def test_table_from_narrow_windows_is_the_table_of_wide_ones():
    # A binary bank with uneven bits and a jump that the narrow windows miss
    weights = [0.52, 1.07, 2.1, 4.3, 8.05]
    offsets = [0.3 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) - 8.05 for code in range(CODES)]
    offsets = [offset + (5.0 if code > 26 else 0.0) for code, offset in enumerate(offsets)]
    calls = []
    wide = offset_table(table_probe(offsets), 1.0, 2.0, 8, 64.0, 13)
    narrow = offset_table(lambda code: Threshold(table_probe(offsets, calls)(code)), 1.0, 2.0, 8, 64.0, 13,
                          cells=16, middle_cells=512)
    print(f"{len(calls)} decisions with narrow windows")
    assert narrow == pytest.approx(wide, abs=1e-12)
    assert len(calls) < 200

def test_untrimmable_share_of_three_sigma():
    # A reach of 1.5 sigma and a limit of 1.5 sigma put each tail at 3 sigma, 0.135 %.
    share = untrimmable_share(1.0, 0.0, 1.5, 1.5, 1.0)
    print(f"beyond reach {share['beyond_reach']:.6f}, above limit {share['above_limit']:.6f}")
    assert share["beyond_reach"] == pytest.approx(2 * 0.0668072, rel=1e-5)
    assert share["above_limit"] == pytest.approx(2 * 0.0013499, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_untrimmable_share_of_uneven_sides(order):
    # Unequal reaches in both orders: tails at 2 and 3 sigma, then 3 and 4 sigma with the limit.
    down, up = (3.0, 2.0) if order > 0 else (2.0, 3.0)
    share = untrimmable_share(1.0, 0.0, down, up, 0.8, limit=1.0)
    assert share["beyond_reach"] == pytest.approx(0.0227501 + 0.0013499, rel=1e-4)
    assert share["above_limit"] == pytest.approx(0.0013499 + 0.0000317, rel=1e-3)


def test_untrimmable_share_follows_the_middle_offset():
    # A trip point of +1 sigma at code 16 moves the whole table up by 1 sigma.
    share = untrimmable_share(2.0, 2.0, 6.0, 6.0, 1.0)
    assert share["beyond_reach"] == pytest.approx(0.0227501 + 0.0000317, rel=1e-3)
    assert share["above_limit"] == pytest.approx(0.0029798 + 0.0000010, rel=1e-3)


@pytest.mark.parametrize(
    "inputs",
    [(0.0, 0.0, 12.0, 12.0, 1.0), (4.9, 0.0, -1.0, 12.0, 1.0), (4.9, float("nan"), 12.0, 12.0, 1.0),
     (4.9, 0.0, 12.0, 12.0, 1.6), (4.9, 0.0, "12", 12.0, 1.0)],
)
def test_untrimmable_share_rejects_bad_inputs(inputs):
    with pytest.raises(TrimError):
        untrimmable_share(*inputs)

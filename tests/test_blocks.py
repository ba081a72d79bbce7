# Block-run measurements for the model

import math

import numpy as np
import pytest

from hydrotrim import blocks, model
from hydrotrim.measure import MeasurementError

VDD = 1.8


def step_wave(time, edges):
    values = np.zeros_like(time)
    level = 0.0
    for when, rising in edges:
        level = VDD if rising else 0.0
        values = np.where(time >= when, level, values)
    return values


# decision time fit

def test_decision_fit_recovers_t0_and_tau():
    overdrives = [2e-3, -5e-4, 1e-4, -3e-3]
    delays = [10.0 + 0.5 * math.log(1.0 / abs(v)) for v in overdrives]
    t0, tau = blocks.fit_decision_time(overdrives, delays)
    assert t0 == pytest.approx(10.0, abs=1e-9)
    assert tau == pytest.approx(0.5, abs=1e-9)


def test_decision_fit_in_either_order_and_without_untimed_ones():
    overdrives = [1e-4, 2e-3, 5e-4, 1e-5]
    delays = [12.0 + 0.2 * math.log(1.0 / v) for v in overdrives[:3]] + [None]
    forward = blocks.fit_decision_time(overdrives, delays)
    backward = blocks.fit_decision_time(overdrives[::-1], delays[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(0.2)


def test_decision_fit_refuses_too_few_or_shrinking_times():
    with pytest.raises(MeasurementError):
        blocks.fit_decision_time([1e-3, 1e-3], [11.0, 11.0])
    with pytest.raises(MeasurementError):
        blocks.fit_decision_time([1e-3], [11.0])
    with pytest.raises(MeasurementError):
        blocks.fit_decision_time([1e-3, 1e-4], [11.0, 10.0])


# sampling switch fit

def switch_samples(lag=4.0, offset=2e-5, gain=-2e-4, cube=-5e-5, lag_square=-0.1):
    levels, slopes, errors = [], [], []
    for index in range(20):
        level, slope = blocks.sine_input(1.2, blocks.SWITCH_FIRST + index * blocks.SWITCH_PERIOD)
        levels.append(level)
        slopes.append(slope)
        errors.append(offset + gain * level + cube * level**3 - (lag + lag_square * level**2) * slope)
    return levels, slopes, errors


def test_switch_fit_recovers_the_lag_and_the_static_terms():
    figures = blocks.fit_switch(*switch_samples())
    assert figures["lag_ns"] == pytest.approx(4.0, rel=1e-6)
    assert figures["lag_square_ns_per_v2"] == pytest.approx(-0.1, rel=1e-6)
    assert figures["gain"] == pytest.approx(-2e-4, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(2e-5, rel=1e-6)
    assert figures["fit_residual_v"] < 1e-12


def test_switch_fit_refuses_a_lead_and_too_few_samples():
    with pytest.raises(MeasurementError):
        blocks.fit_switch(*switch_samples(lag=-4.0))
    levels, slopes, errors = switch_samples()
    with pytest.raises(MeasurementError):
        blocks.fit_switch(levels[:5], slopes[:5], errors[:5])
    with pytest.raises(MeasurementError):
        blocks.fit_switch(levels, slopes[:-1], errors)


def switch_table(lag, delay, held_offset=0.0):
    # A made-up switch record: track falls a delay after each clk falling edge, and the plates hold
    # the sine as it stood one lag before that.
    time = np.arange(0.0, blocks.switch_times()[-1] + blocks.SWITCH_HOLD, 0.05e-9)
    clock = np.full_like(time, VDD)
    track = np.full_like(time, VDD)
    difference = np.zeros_like(time)
    for when in blocks.switch_times():
        rise = when - (blocks.SWITCH_PERIOD - blocks.SWITCH_HOLD)
        clock[(time >= when) & (time < when + blocks.SWITCH_HOLD)] = 0.0
        held = (time >= when + delay) & (time < when + blocks.SWITCH_HOLD)
        track[held] = 0.0
        difference[held] = blocks.sine_input(1.2, when + delay - lag * 1e-9)[0] + held_offset
        tracking = (time >= rise) & (time < when + delay)
        difference[tracking] = [blocks.sine_input(1.2, moment)[0] for moment in time[tracking]]
    return {"time": time, "clk": clock, "track": track, "top_p": difference / 2, "top_n": -difference / 2}


def test_held_samples_are_timed_from_the_track_edge():
    print("switch record with 3 ns of lag and track 0.4 ns after clk")
    table = switch_table(3.0, 0.4e-9, held_offset=1e-4)
    levels, slopes, errors, delays = blocks.held_samples(table, VDD, 1.2)
    figures = blocks.fit_switch(levels, slopes, errors)
    assert figures["lag_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["offset_v"] == pytest.approx(1e-4, abs=2e-5)
    assert np.allclose(delays, 0.4e-9, atol=0.06e-9)


def test_held_samples_refuse_a_track_that_never_falls():
    table = switch_table(3.0, 0.4e-9)
    table["track"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasurementError):
        blocks.held_samples(table, VDD, 1.2)


def test_sine_input_slope_is_the_derivative():
    level, slope = blocks.sine_input(1.2, 300e-9)
    later, _ = blocks.sine_input(1.2, 300e-9 + 1e-12)
    assert slope == pytest.approx((later - level) / 1e-3, rel=1e-4)


# DAC weights

def dac_table(spacing, settle_tau, weights):
    steps = blocks.dac_schedule(spacing)
    time = np.arange(0.0, steps[-1][0] + 2 * spacing, 0.02e-9)
    difference = np.zeros_like(time)
    table = {"time": time}
    for name in blocks.PINS:
        table[name] = np.zeros_like(time)
    for when, side, bit in steps:
        edge = when + 0.3e-9
        table[f"d{side}{bit}"] = np.maximum(table[f"d{side}{bit}"],
                                            step_wave(time, [(edge, True), (edge + 10 * spacing, False)]))
        moved = time > edge
        difference[moved] += weights[(side, bit)] * (1 - np.exp(-(time[moved] - edge) / settle_tau))
    table["top_p"] = 0.6 + difference / 2
    table["top_n"] = 0.6 - difference / 2
    return steps, table


def test_dac_weights_read_the_step_at_the_delay_and_settled():
    weights = {(side, bit): (-1 if side == "p" else 1) * 1.2 * 2**bit / 1024 for side in "pn" for bit in range(9)}
    spacing, delay, tau = 25e-9, 6e-9, 1.5e-9
    steps, table = dac_table(spacing, tau, weights)
    found = blocks.dac_weights(table, steps, spacing, delay, VDD)
    for key, weight in weights.items():
        settled, partial = found[key]
        assert settled == pytest.approx(weight * (1 - math.exp(-(spacing - 0.8e-9) / tau)), rel=2e-3)
        assert partial == pytest.approx(weight * (1 - math.exp(-delay / tau)), rel=2e-3)
        assert abs(partial) < abs(settled)


def test_dac_weights_fail_on_a_bit_that_never_moves():
    weights = {(side, bit): 1e-3 for side in "pn" for bit in range(9)}
    steps, table = dac_table(25e-9, 1e-9, weights)
    table["dn3"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        blocks.dac_weights(table, steps, 25e-9, 6e-9, VDD)


def test_dac_schedule_steps_each_bit_half_once():
    steps = blocks.dac_schedule(30e-9)
    assert sorted((side, bit) for _, side, bit in steps) == sorted((s, b) for s in "pn" for b in range(9))
    assert steps[0][1:] == ("p", 8) and steps[9][1:] == ("n", 8)
    times = [when for when, _, _ in steps]
    assert times == sorted(times)


# loop timing

def test_loop_timing_reads_each_delay():
    ns = 1e-9
    time = np.arange(0.0, 140 * ns, 0.01 * ns)
    table = {
        "time": time,
        "clk": step_wave(time, [(5 * ns, True), (30 * ns, False)]),
        "track": step_wave(time, [(6 * ns, True), (30.5 * ns, False), (70.6 * ns, True)]),
        "clk_comp": step_wave(time, [(32.5 * ns, True), (44.9 * ns, False), (56.5 * ns, True), (70.5 * ns, False)]),
        "ready": step_wave(time, [(44.5 * ns, True), (47 * ns, False), (70.1 * ns, True), (72.5 * ns, False)]),
        "outp": step_wave(time, [(43.4 * ns, True), (46.8 * ns, False), (69.0 * ns, True), (72.3 * ns, False)]),
        "outn": np.zeros_like(time),
        "bit": step_wave(time, [(44.86 * ns, True)]),
        "fall": step_wave(time, [(30 * ns, True), (30.7 * ns, False)]),
    }
    figures = blocks.loop_timing(table, VDD)
    assert figures["clk_to_track_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["loop_start_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["decision_ns"] == pytest.approx(12.0, abs=0.02)
    assert figures["ready_lead_ns"] == pytest.approx(1.1, abs=0.02)
    assert figures["loop_fall_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["comparator_reset_ns"] == pytest.approx(2.1, abs=0.02)
    assert figures["loop_settle_ns"] == pytest.approx(9.5, abs=0.02)
    assert figures["loop_step_ns"] == pytest.approx(24.0, abs=0.02)
    assert figures["dac_delay_ns"] == pytest.approx(11.64, abs=0.02)
    assert figures["track_set_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["clk_pulse_ns"] == pytest.approx(0.7, abs=0.02)

    # a loop that never stops, or a register that never moves, fails
    running = dict(table, clk_comp=step_wave(time, [(32.5 * ns, True), (44.9 * ns, False), (56.5 * ns, True),
                                                    (70.5 * ns, False), (90 * ns, True)]))
    with pytest.raises(MeasurementError):
        blocks.loop_timing(running, VDD)
    with pytest.raises(MeasurementError):
        blocks.loop_timing(dict(table, bit=np.zeros_like(time)), VDD)


# small helpers

def test_corner_seed():
    assert blocks.corner_seed({"SIGNOFF_SEED": ""}) == 1
    assert blocks.corner_seed({}) == 1
    assert blocks.corner_seed({"SIGNOFF_SEED": "17"}) == 17
    with pytest.raises(MeasurementError):
        blocks.corner_seed({"SIGNOFF_SEED": "seven"})


def test_cell_subcircuit(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt a x y\nr1 x y 1\n.ends\n.subckt b x y\nr1 x y 2\n.ends\n")
    assert blocks.cell_subcircuit("b", library) == ".subckt b x y\nr1 x y 2\n.ends"
    with pytest.raises(MeasurementError):
        blocks.cell_subcircuit("c", library)
    with pytest.raises(MeasurementError):
        blocks.cell_subcircuit("a", tmp_path / "none.spice")


def test_write_figures_round_trip(tmp_path):
    path = tmp_path / "figures.txt"
    blocks.write_figures(path, {"seed": 3, "comparator_trip_v": -3.25e-4}, {"seed": "s", "comparator_trip_v": "t"},
                         "title")
    lines = path.read_text().splitlines()
    assert lines == ["# title", "seed 3", "comparator_trip_v -0.000325"]


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n1023\n512\n")
    assert model.read_codes(path, 3) == [1, 1023, 512]
    with pytest.raises(MeasurementError):
        model.read_codes(path, 4)
    path.write_text("1\nx\n")
    with pytest.raises(MeasurementError):
        model.read_codes(path, 2)
    with pytest.raises(MeasurementError):
        model.read_codes(tmp_path / "none.txt", 1)


# DAC steps of a seed from the nominal steps

def plates_and_halves(scale=None):
    halves = {half: (256 >> (8 - int(half[2:]))) * 19.6e-15 for half in blocks.HALVES}
    for name, factor in (scale or {}).items():
        halves[name] *= factor
    plate_p = sum(value for name, value in halves.items() if name[0] == "p") + 40e-15
    plate_n = sum(value for name, value in halves.items() if name[0] == "n") + 40e-15
    return plate_p, plate_n, halves


def test_scaled_weights_follow_the_moved_halves():
    nominal = plates_and_halves()
    seed = plates_and_halves({"pr8": 1.001, "ns8": 1.003, "nr3": 0.99})
    weights = {("p", 8): (-0.6, -0.5999), ("n", 8): (0.6, 0.5999), ("n", 3): (0.0375, 0.0374), ("p", 3): (-0.0375, -0.0374)}
    scaled = blocks.scaled_weights(weights, nominal, seed)
    share_p = nominal[0] / seed[0]
    share_n = nominal[1] / seed[1]
    expected_p8 = (1.001 * share_p + 1.003 * share_n) / 2
    assert scaled[("p", 8)][0] == pytest.approx(-0.6 * expected_p8, rel=1e-12)
    assert scaled[("p", 8)][1] == pytest.approx(-0.5999 * expected_p8, rel=1e-12)
    assert scaled[("n", 3)][0] == pytest.approx(0.0375 * (0.99 * share_n + share_p) / 2, rel=1e-12)
    assert scaled[("p", 3)][0] == pytest.approx(-0.0375 * (share_p + share_n) / 2, rel=1e-12)
    unchanged = blocks.scaled_weights(weights, nominal, nominal)
    assert unchanged == weights


def test_scaled_weights_fail_on_a_missing_half():
    nominal = plates_and_halves()
    seed = plates_and_halves()
    del seed[2]["ns8"]
    with pytest.raises(KeyError):
        blocks.scaled_weights({("p", 8): (-0.6, -0.6)}, nominal, seed)


def test_dac_plates_read_every_half_and_refuse_a_garbled_one():
    _, _, halves = plates_and_halves()
    log = "plate_p = 2.0e-11\nplate_n = 2.0e-11\n" + "".join(f"cap_{name} = {value:.10e}\n" for name, value in halves.items())
    plate_p, plate_n, read = blocks.dac_plates(log)
    assert plate_p == 2.0e-11 and read == pytest.approx(halves)
    with pytest.raises(Exception):
        blocks.dac_plates(log.replace("cap_pr8 = ", "cap_pr8 = ****"))
    with pytest.raises(MeasurementError):
        blocks.dac_plates(log.replace("cap_ps0 = ", "cap_ps0 = -"))


def test_nominal_header_is_the_same_for_every_seed(tmp_path):
    class Corner:
        name = "tt_1v80_27"
    texts = []
    for seed in (1, 7):
        path = tmp_path / f"header{seed}.spice"
        path.write_text(f"* tt_1v80_27 sample {seed}\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
                        f".include models.spice\n.option seed={seed} \n.temp 27\n")
        corner = Corner()
        corner.header = path
        texts.append(blocks.nominal_header(corner))
    assert texts[0] == texts[1]
    assert ".param MC_MM_SWITCH=0" in texts[0] and "seed" not in texts[0]
    path.write_text("* tt_1v80_27\n.include models.spice\n")
    with pytest.raises(MeasurementError):
        blocks.nominal_header(corner)

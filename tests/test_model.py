# Converter model in Icarus

import math

import pytest

from hydrotrim import measure, model
from hydrotrim.measure import MeasurementError

TIMING = {
    "seed": 3, "ktc_sigma_v": 0.0, "switch_offset_v": 0.0, "switch_gain": 0.0, "switch_square_per_v": 0.0,
    "switch_cube_per_v2": 0.0, "switch_lag_ns": 4.0, "switch_lag_square_ns_per_v2": 0.0,
    "comparator_trip_v": 0.0, "comparator_noise_v": 0.0, "decision_t0_ns": 11.0, "decision_tau_ns": 0.15,
    "ready_lead_ns": 1.1, "comparator_reset_ns": 2.0, "loop_fall_ns": 0.4, "loop_settle_ns": 9.5,
    "loop_start_ns": 1.8, "clk_to_track_ns": 0.45, "track_set_ns": 0.5, "clk_pulse_ns": 0.7,
}


def ideal_figures(short_bit=None, shortfall=0.0):
    figures = dict(TIMING)
    for bit in range(9):
        step = 1.2 * 2**bit / 512
        low = step - (shortfall if bit == short_bit else 0.0)
        figures[f"dac_settled_p{bit}"] = figures[f"dac_partial_p{bit}"] = -low
        figures[f"dac_settled_n{bit}"] = figures[f"dac_partial_n{bit}"] = step
    return figures


def write(path, figures):
    path.write_text("# test figures\n" + "".join(f"{name} {value!r}\n" for name, value in figures.items()))
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_gives_the_ideal_codes(tmp_path, program):
    levels = [-1.19, -0.6003, -0.0011, 0.0012, 0.3011, 0.9171, 1.1987]
    codes = model.dc_codes(tmp_path, program, write(tmp_path / "figures.txt", ideal_figures()), levels)
    assert codes == [measure.ideal_code(level) for level in levels]


def successive_approximation(level, figures):
    # Reference SAR: each decision compares the plates with zero and steps the higher side down.
    plate, code = level, 0
    for bit in range(8, -1, -1):
        decision = plate > 0
        plate += figures[f"dac_settled_{'p' if decision else 'n'}{bit}"]
        code = 2 * code + decision
    return 2 * code + (plate > 0)


def test_a_short_dp_step_moves_the_codes_that_use_it(tmp_path, program):
    # Bit 3 of the DAC 2 LSB short on the p side, against the reference SAR on the same weights.
    lsb = measure.lsb_volts()
    figures = ideal_figures(short_bit=3, shortfall=2 * lsb)
    levels = [(index + 0.37) * lsb for index in range(-24, 24)]
    codes = model.dc_codes(tmp_path, program, write(tmp_path / "figures.txt", figures), levels)
    assert codes == [successive_approximation(level, figures) for level in levels]
    moved = sum(code != measure.ideal_code(level) for code, level in zip(codes, levels))
    assert 0 < moved < len(levels)


def test_a_missing_figure_fails(tmp_path, program):
    figures = ideal_figures()
    del figures["loop_settle_ns"]
    with pytest.raises(MeasurementError):
        model.dc_codes(tmp_path, program, write(tmp_path / "figures.txt", figures), [0.1])
    figures = ideal_figures()
    figures["loop_settling"] = 1.0
    with pytest.raises(MeasurementError):
        model.dc_codes(tmp_path, program, write(tmp_path / "figures.txt", figures), [0.1])
    figures = ideal_figures()
    figures["dac_settled_p9"] = -1.2
    with pytest.raises(MeasurementError):
        model.dc_codes(tmp_path, program, write(tmp_path / "figures.txt", figures), [0.1])
    text = write(tmp_path / "figures.txt", ideal_figures()).read_text() + "loop_fall_ns 0.3\n"
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model.dc_codes(tmp_path, program, tmp_path / "figures.txt", [0.1])


def test_a_fast_sine_is_held_one_switch_lag_late(tmp_path, program):
    # The ideal model holds the first-order response of the switch to the sine where track falls,
    # clk_to_track after each sampling edge. A stepped input had added about 2 ns of lag, 3 LSB at
    # the zero crossings.
    print("model on 64 samples of a 484 kHz sine, 4 ns of switch lag")
    figures = ideal_figures()
    codes = model.sine_codes(tmp_path, program, write(tmp_path / "figures.txt", figures), samples=64,
                             cycles=31, amplitude=1.18)
    omega = 2 * math.pi * 31 / 64e3
    lag = figures["switch_lag_ns"]
    lsb = measure.lsb_volts()
    checked = 0
    for index, code in enumerate(codes):
        when = 1000.0 * index + figures["clk_to_track_ns"]
        held = 1.18 / math.hypot(1.0, omega * lag) * math.sin(omega * when - math.atan(omega * lag))
        # leave out a sample that lands within 20 uV of a code edge
        if abs((held + 1.2) / lsb - round((held + 1.2) / lsb)) * lsb < 20e-6:
            continue
        assert code == measure.ideal_code(held), f"sample {index}: held {held:.6f} V"
        checked += 1
    assert checked >= 60

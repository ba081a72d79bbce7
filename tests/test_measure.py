# Converter measurement tests

import numpy as np
import pytest

from hydrotrim import converter, measure


def test_ideal_code_known_points():
    assert measure.ideal_code(0.0) == 512
    assert measure.ideal_code(0.6) == 768
    assert measure.ideal_code(-0.6) == 256
    assert measure.ideal_code(-1.2) == 0
    assert measure.ideal_code(1.2) == 1023
    assert measure.ideal_code(-5.0) == 0


def test_code_centre_round_trip():
    assert measure.lsb_volts() == pytest.approx(2.34375e-3)
    assert measure.code_centre(512) == pytest.approx(1.171875e-3)
    for code in (0, 1, 255, 511, 512, 1000, 1023):
        assert measure.ideal_code(measure.code_centre(code)) == code


def test_worst_error_in_both_orders():
    assert measure.worst_code_error([515, 510], [512, 512]) == 3
    assert measure.worst_code_error([510, 515], [512, 512]) == 3
    assert measure.worst_code_error([100, 96, 99], [100, 100, 100]) == -4
    assert measure.worst_code_error([96, 100, 99], [100, 100, 100]) == -4


def test_worst_error_needs_matching_lists():
    with pytest.raises(measure.MeasurementError):
        measure.worst_code_error([1, 2], [1])
    with pytest.raises(measure.MeasurementError):
        measure.worst_code_error([], [])


def test_supply_power_sign_and_scale():
    assert measure.supply_power(-10e-6, 1.8) == pytest.approx(18e-6)
    assert measure.supply_power(-10e-6, 1.2) == pytest.approx(12e-6)
    assert measure.supply_power(4e-6, 1.8) == pytest.approx(-7.2e-6)


def write_table(path, names, rows):
    lines = []
    for time, values in rows:
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_read_code_from_bits(tmp_path):
    names = [f"data{bit}" for bit in range(9, -1, -1)]
    code = 0b1000000101
    levels = [1.8 if code >> bit & 1 else 0.0 for bit in range(9, -1, -1)]
    write_table(tmp_path / "wave.txt", names, [(0.0, levels), (1e-6, levels)])
    table = measure.read_table(tmp_path / "wave.txt", names)
    assert measure.read_code(table, 0.5e-6, 1.8) == code


def test_read_code_rejects_a_middle_level(tmp_path):
    names = [f"data{bit}" for bit in range(9, -1, -1)]
    levels = [0.9] + [0.0] * 9
    write_table(tmp_path / "wave.txt", names, [(0.0, levels), (1e-6, levels)])
    table = measure.read_table(tmp_path / "wave.txt", names)
    with pytest.raises(measure.MeasurementError):
        measure.read_code(table, 0.5e-6, 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.read_code(table, 2e-6, 1.8)


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["a"])
    (tmp_path / "short.txt").write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "short.txt", ["a", "b"])
    (tmp_path / "text.txt").write_text("0 1\n1e-9 nan(x)\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "text.txt", ["a"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "empty.txt", ["a"])


def test_rising_and_falling_crossings():
    time = np.linspace(0, 3.9e-9, 391)
    wave = np.where((time % 2e-9) < 1e-9, 0.0, 1.8)
    rises = measure.crossings(time, wave, 0.9, rising=True)
    falls = measure.crossings(time, wave, 0.9, rising=False)
    assert len(rises) == 2 and len(falls) == 1
    assert rises[0] == pytest.approx(1e-9, abs=2e-11)
    assert falls[0] == pytest.approx(2e-9, abs=2e-11)


def test_supply_currents_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("supply_current vdd -2.5e-05\nsupply_current vref -1.0e-05\n")
    assert converter.read_supply_currents(log) == {"vdd": -2.5e-05, "vref": -1.0e-05}
    log.write_text("supply_current vdd -2.5e-05\n")
    with pytest.raises(measure.MeasurementError):
        converter.read_supply_currents(log)
    log.write_text("supply_current vdd -2.5e-05\nsupply_current vref garbage\n")
    with pytest.raises(measure.MeasurementError):
        converter.read_supply_currents(log)


def test_decision_times_pair_each_clock_edge():
    clock = np.array([10e-9, 30e-9, 50e-9])
    ready = np.array([2e-9, 12e-9, 35e-9, 58e-9])
    assert measure.decision_times(clock, ready) == pytest.approx([2e-9, 5e-9, 8e-9])


def test_decision_times_need_an_answer():
    with pytest.raises(measure.MeasurementError):
        measure.decision_times(np.array([10e-9, 30e-9]), np.array([12e-9, 25e-9]))
    with pytest.raises(measure.MeasurementError):
        measure.decision_times(np.array([10e-9]), np.array([]))


def register_record(events, stop=200e-9, vdd=1.8):
    # Build a record in which each named signal steps at the given times, starting low.
    time = np.arange(0.0, stop, 0.1e-9)
    table = {"time": time}
    for name in list(measure.UPSET_CAUSES) + ["ready", "track", "rst_n"]:
        values = np.zeros_like(time)
        level = 0.0
        steps = sorted(events.get(name, []))
        for when in steps:
            level = vdd - level
            values[time >= when] = level
        table[name] = values
    return table


def test_register_changes_after_their_edges_are_no_upsets():
    table = register_record({"rst_n": [10e-9], "ready": [50e-9, 55e-9, 60e-9, 65e-9, 69e-9, 72e-9, 89e-9, 92e-9],
                             "dp8": [51e-9, 150e-9], "dn7": [61e-9, 150.5e-9], "track": [150e-9, 180e-9],
                             "done": [70e-9], "data3": [71e-9], "eoc": [90e-9, 181e-9]})
    assert measure.register_upsets(table, 1.8) == []


def test_register_change_between_edges_is_an_upset():
    table = register_record({"rst_n": [10e-9], "ready": [50e-9], "dp8": [51e-9], "dn4": [80e-9],
                             "dp5": [51e-9, 82e-9]})
    upsets = measure.register_upsets(table, 1.8)
    assert [(name, direction) for _, name, direction in upsets] == [("dn4", "rose"), ("dp5", "fell")]
    assert upsets[0][0] == pytest.approx(80e-9, abs=0.2e-9)


def test_register_change_under_reset_is_no_upset():
    table = register_record({"rst_n": [100e-9], "dp8": [20e-9], "data0": [30e-9]})
    assert measure.register_upsets(table, 1.8) == []


def test_register_upsets_need_every_register():
    table = register_record({"rst_n": [10e-9]})
    del table["done"]
    with pytest.raises(measure.MeasurementError):
        measure.register_upsets(table, 1.8)


def test_data_settled_before_eoc_gives_a_positive_time():
    table = register_record({"rst_n": [10e-9], "data3": [71e-9], "data7": [72e-9], "eoc": [90e-9, 181e-9]})
    eoc = measure.crossings(table["time"], table["eoc"], 0.9)
    changes = measure.data_changes(table, 1.8)
    assert measure.data_to_eoc(eoc, changes, 40e-9, 190e-9) == pytest.approx(18e-9, abs=0.2e-9)


def test_data_moving_after_eoc_gives_a_negative_time():
    table = register_record({"rst_n": [10e-9], "data3": [71e-9], "data5": [95e-9], "eoc": [90e-9, 181e-9]})
    eoc = measure.crossings(table["time"], table["eoc"], 0.9)
    changes = measure.data_changes(table, 1.8)
    assert measure.data_to_eoc(eoc, changes, 40e-9, 190e-9) == pytest.approx(-5e-9, abs=0.2e-9)


def test_unchanged_data_gives_no_time():
    table = register_record({"rst_n": [10e-9], "eoc": [90e-9, 181e-9]})
    eoc = measure.crossings(table["time"], table["eoc"], 0.9)
    assert measure.data_to_eoc(eoc, measure.data_changes(table, 1.8), 40e-9, 190e-9) is None

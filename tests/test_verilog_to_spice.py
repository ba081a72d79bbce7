# Routed wiring capacitance tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEF = ROOT / "tests/cases/flow/two_nets.spef"

spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "flow/verilog_to_spice.py")
verilog_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_to_spice)


def test_wire_capacitance_of_a_routed_excerpt():
    capacitance = verilog_to_spice.wire_capacitance(SPEF)
    assert capacitance == {"_00_": pytest.approx(1.08879e-3), "data[0]": pytest.approx(4.574e-4)}
    assert verilog_to_spice.net_name("data[0]") == "data0"
    assert verilog_to_spice.net_name("_00_") == "n_00_"


def test_wire_capacitance_in_femtofarads(tmp_path):
    path = tmp_path / "ff.spef"
    path.write_text(SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    capacitance = verilog_to_spice.wire_capacitance(path)
    assert capacitance["_00_"] == pytest.approx(1.08879e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*D_NET", "*X_NET"),
    lambda text: text.replace("*D_NET *91 0.000457400", "*D_NET *91 lots"),
    lambda text: "",
])
def test_wire_capacitance_refuses_garbled_files(tmp_path, change):
    path = tmp_path / "bad.spef"
    path.write_text(change(SPEF.read_text()))
    with pytest.raises(SystemExit):
        verilog_to_spice.wire_capacitance(path)


def test_wire_capacitance_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        verilog_to_spice.wire_capacitance(tmp_path / "none.spef")


def test_wire_capacitance_unescapes_bus_names(tmp_path):
    path = tmp_path / "escaped.spef"
    path.write_text(SPEF.read_text().replace("*91 data[0]", "*91 data\\[0\\]"))
    assert "data[0]" in verilog_to_spice.wire_capacitance(path)

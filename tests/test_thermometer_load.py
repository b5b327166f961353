# ============================================================================
# test_thermometer_load.py  worst thermometer line from a gate netlist
# ============================================================================
import os

import pytest

import thermometer_load

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "thermometer")


def run(tmp_path, netlist, *extra):
    output = tmp_path / "load.spice"
    status = thermometer_load.main([
        os.path.join(CASES, netlist),
        "--liberty", os.path.join(CASES, "cells.lib"),
        "--cells", os.path.join(CASES, "cells.spice"),
        "--wire-um", "100", "--wire-ff-per-um", "0.1",
        "--output", str(output), *extra])
    return status, output


def instances(output):
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


# known answer

def test_heaviest_line_with_sensitising_ties(tmp_path):
    status, output = run(tmp_path, "gates.v")
    assert status == 0
    assert instances(output) == [
        "Xt_load1 t_load1_y dvdd t dvdd 0 nand2",
        "Xt_load2 t_load2_y dvdd t 0 dvdd 0 aoi21",
        "XCt_wire t 0 cparasitic c=10f",
    ]
    assert "therm[2]" in output.read_text()
    assert "8.00 fF" in output.read_text()


def test_heaviest_line_in_either_order(tmp_path):
    status, output = run(tmp_path, "gates_swapped.v")
    assert status == 0
    text = output.read_text()
    assert "therm[1] of" in text
    assert instances(output)[:2] == [
        "Xt_load1 t_load1_y dvdd t dvdd 0 nand2",
        "Xt_load2 t_load2_y dvdd t 0 dvdd 0 aoi21",
    ]


def test_node_and_supplies_are_named(tmp_path):
    status, output = run(tmp_path, "gates.v", "--node", "out", "--power", "vd", "--ground", "gnd")
    assert status == 0
    assert instances(output)[0] == "Xout_load1 out_load1_y vd out vd gnd nand2"
    assert instances(output)[-1] == "XCout_wire out gnd cparasitic c=10f"


def test_liberty_functions():
    assert thermometer_load.evaluate("!((A1 A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert thermometer_load.evaluate("!((A1 A2)+B1)", {"A1": 1, "A2": 0, "B1": 0}) == 1
    assert thermometer_load.evaluate("A^B'", {"A": 1, "B": 1}) == 1
    assert thermometer_load.evaluate("(A|B)&!C", {"A": 0, "B": 1, "C": 0}) == 1


def test_routed_netlist_names(tmp_path):
    status, output = run(tmp_path, "routed.v")
    assert status == 0
    assert "therm[2] of" in output.read_text()
    assert instances(output)[0] == "Xt_load1 t_load1_y dvdd t 0 dvdd 0 aoi21"


# failures

def test_missing_netlist_fails(tmp_path, capsys):
    status, output = run(tmp_path, "absent.v")
    assert status == 1
    assert not output.exists()
    assert "absent.v" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    status, output = run(tmp_path, "garbled.v")
    assert status == 1
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err


def test_missing_port_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "gates.v", "--port", "level")
    assert status == 1
    assert "no input port level" in capsys.readouterr().err


def test_garbled_function_fails():
    with pytest.raises(thermometer_load.LoadError):
        thermometer_load.evaluate("A && (B", {"A": 1, "B": 0})

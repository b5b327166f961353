# ============================================================================
# test_flow.py  flow figures, gate-level check and routed SPICE netlist
# ============================================================================
import os
import shutil

import pytest

import figures
import gate_sim
import gates_to_spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def flow_folder(tmp_path, slow, fast, wrong=(0, 0)):
    """Output folder with the route log, two timing reports and SDF results."""
    logs = tmp_path / os.path.dirname(figures.ROUTE_LOG)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "route.log"), tmp_path / figures.ROUTE_LOG)
    shutil.copy(os.path.join(CASES, slow), tmp_path / "timing_slow.txt")
    shutil.copy(os.path.join(CASES, fast), tmp_path / "timing_fast.txt")
    for corner, count in zip(("slow", "fast"), wrong):
        (tmp_path / f"sdf_{corner}.txt").write_text(f"wrong_codes {count}\nreads 10\n")
    return tmp_path


# route log

def test_route_violations_last_counts():
    # last detailed-route count 0 plus last antenna net count 2
    assert figures.route_violations(os.path.join(CASES, "route.log")) == 2


def test_route_violations_unfinished(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(figures.FigureError, match="did not complete"):
        figures.route_violations(str(log))


def test_route_violations_missing(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.route_violations(str(tmp_path / "none.log"))


# figures

@pytest.mark.parametrize("slow, fast", [("timing_a.txt", "timing_b.txt"),
                                        ("timing_b.txt", "timing_a.txt")])
def test_figures_take_the_worst_corner(tmp_path, slow, fast):
    lines, errors = figures.figures(str(flow_folder(tmp_path, slow, fast, (3, 4))), 0.6667)
    values = dict(lines)
    assert errors == []
    assert values["route_violations"] == "2"
    assert values["setup_slack_ns"] == "-0.0500"
    assert values["hold_slack_ns"] == "-0.0200"
    assert values["sdf_wrong_codes"] == "7"


def test_figures_code_window(tmp_path):
    values = dict(figures.figures(str(flow_folder(tmp_path, "timing_a.txt", "timing_b.txt")),
                                  0.6667)[0])
    # stable from the latest change to a period after the earliest
    assert float(values["code_valid_slow_ns"]) == pytest.approx(0.6667 + 1.2 - 1.7)
    assert float(values["code_valid_fast_ns"]) == pytest.approx(0.6667 + 0.5 - 0.7)


def test_figures_garbled_report(tmp_path):
    folder = flow_folder(tmp_path, "timing_a.txt", "timing_b.txt")
    (folder / "timing_fast.txt").write_text("setup_slack_ns abc\n")
    lines, errors = figures.figures(str(folder), 0.6667)
    assert errors
    assert "setup_slack_ns" not in dict(lines)


def test_figures_unconstrained_endpoint_fails(tmp_path):
    folder = flow_folder(tmp_path, "timing_a.txt", "timing_b.txt")
    text = (folder / "timing_slow.txt").read_text()
    (folder / "timing_slow.txt").write_text(text.replace("unconstrained_endpoints 0",
                                                         "unconstrained_endpoints 2"))
    assert figures.figures(str(folder), 0.6667)[1]


def test_figures_main_without_results(tmp_path, capsys):
    assert figures.main([str(tmp_path), "--sdc", os.path.join(CASES, "launch.sdc")]) == 1
    assert "figures:" in capsys.readouterr().err


# gate-level check

def test_launch_times_from_constraints():
    assert gate_sim.read_launch(os.path.join(CASES, "launch.sdc")) == (0.28, 0.55, 0.6667)


def test_launch_times_missing(tmp_path):
    sdc = tmp_path / "short.sdc"
    sdc.write_text("set launch_min 0.28\nset period 0.6667\n")
    with pytest.raises(gate_sim.SimulationError, match="launch_max"):
        gate_sim.read_launch(str(sdc))


def test_launch_times_out_of_order(tmp_path):
    sdc = tmp_path / "swapped.sdc"
    sdc.write_text("set launch_min 0.55\nset launch_max 0.28\nset period 0.6667\n")
    with pytest.raises(gate_sim.SimulationError, match="out of order"):
        gate_sim.read_launch(str(sdc))


def test_stimulus_holds_every_code_step():
    words = gate_sim.stimulus(5)
    codes = [code for code, _ in words[:257]]
    steps = {(codes[index], codes[index + 1]) for index in range(256)}
    assert len(steps) == 256
    masks = [mask for _, mask in words]
    assert masks[:257] == [0] * 257
    assert masks[257:514] == [0x7FFF] * 257
    assert len(set(masks[771:])) > 100


def test_wrong_codes_two_cycles_late():
    words = [(code % 16, 0) for code in range(20)]
    right = {edge: ((edge - 2) % 16, (edge - 2) % 16) for edge in range(20)}
    assert gate_sim.wrong_codes(words, right) == 0
    early = {edge: ((edge - 1) % 16, (edge - 1) % 16) for edge in range(20)}
    assert gate_sim.wrong_codes(words, early) == 2 * (20 - gate_sim.SETTLE - 2)
    one = dict(right)
    one[10] = (right[10][0], 0)
    assert gate_sim.wrong_codes(words, one) == 1


def test_samples_garbled(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 1 1\n1 x 2\n")
    with pytest.raises(gate_sim.SimulationError):
        gate_sim.read_samples(str(path), 2)


def test_samples_missing_edge(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 1 1\n2 1 1\n")
    with pytest.raises(gate_sim.SimulationError, match="one line"):
        gate_sim.read_samples(str(path), 3)


def test_port_wires_become_cells():
    with open(os.path.join(CASES, "routed.v")) as handle:
        netlist = gate_sim.plain_netlist(handle.read())
    with open(os.path.join(CASES, "routed.sdf")) as handle:
        sdf = gate_sim.plain_sdf(handle.read())
    netlist, sdf = gate_sim.port_wires(netlist, sdf, gate_sim.PORTS)
    assert "retime_delay_0__short_cell_stage  (.A(port_wire_0)" in netlist
    assert ".B(port_wire_2)" in netlist and ".A(port_wire_3)" in netlist
    assert " port_wire port_wire_3_cell (.A(therm[2]), .X(port_wire_3));" in netlist
    assert "(IOPATH A X (0.0410:0.0410:0.0410) (0.0360:0.0360:0.0360))" in sdf
    assert "gray_capture_0___DFF_PN0_.D" in sdf
    assert "(INTERCONNECT therm" not in sdf and "COND" not in sdf and "VOLTAGE" not in sdf


def test_port_wires_pin_not_found():
    with open(os.path.join(CASES, "routed.sdf")) as handle:
        sdf = gate_sim.plain_sdf(handle.read())
    with pytest.raises(gate_sim.SimulationError, match="not found"):
        gate_sim.port_wires("module adc_logic;\n wire a;\nendmodule\n", sdf, gate_sim.PORTS)


def test_unconditional_paths_once_each():
    with open(os.path.join(CASES, "conditional_cell.v")) as handle:
        text, removed = gate_sim.unconditional_paths(handle.read())
    assert removed == 4
    assert "if (" not in text and "ifnone" not in text
    assert text.count("(posedge A2 => (Y : A2))") == 1
    assert text.count("(posedge B1 => (Y : B1))") == 1
    assert text.count("(posedge B2 => (Y : B2))") == 1


def test_unconditional_paths_nothing_to_remove():
    text = "module m;\n specify\n  (A => Y) = (0.0,0.0);\n endspecify\nendmodule\n"
    assert gate_sim.unconditional_paths(text) == (text, 0)


def sdf_cell(arcs):
    return (' (CELL\n  (CELLTYPE "sg13g2_a22oi_1")\n  (INSTANCE _50_)\n  (DELAY\n'
            '   (ABSOLUTE\n' + arcs + '   )\n  )\n )\n')


def test_plain_arcs_drop_conditions():
    sdf = sdf_cell("    (IOPATH A2 Y (0.15::0.15) (0.12::0.12))\n"
                   "    (COND A1 == 1'b1 && B1 == 1'b1\n"
                   "     (IOPATH A2 Y (0.15::0.15) (0.12::0.12)))\n")
    kept = gate_sim.plain_arcs(sdf)
    assert "COND" not in kept and kept.count("(IOPATH A2 Y") == 1


def test_plain_arcs_missing_plain_arc():
    sdf = sdf_cell("    (IOPATH A1 Y (0.13::0.13) (0.13::0.13))\n"
                   "    (COND (A1 == 1'b1 && B1 == 1'b1)\n"
                   "     (IOPATH A2 Y (0.15::0.15) (0.12::0.12)))\n")
    with pytest.raises(gate_sim.SimulationError, match="_50_ has a conditional arc A2 Y"):
        gate_sim.plain_arcs(sdf)


LOADS_NETLIST = (" sg13g2_dfrbp_1 capture_1__bit_register (.Q(a), .Q_N(b));\n"
                 " sg13g2_nand2_1 vote_1__lower_pair (.A(a), .B(c), .Y(d));\n")


def interconnect(end):
    return (f"    (INTERCONNECT capture_1__bit_register.Q_N {end}.A "
            f"(0.0001:0.0001:0.0001) (0.0001:0.0001:0.0001))\n")


def test_unplaced_loads_dropped():
    sdf = interconnect("vote_1__lower_pair") + interconnect("capture_1__inverted_unread_load")
    kept = gate_sim.unplaced_loads(LOADS_NETLIST, sdf)
    assert kept == interconnect("vote_1__lower_pair")


def test_unplaced_loads_timed_cell_fails():
    sdf = interconnect("vote_2__lower_pair") + "  (INSTANCE vote_2__lower_pair)\n"
    with pytest.raises(gate_sim.SimulationError, match="timed but not in the netlist"):
        gate_sim.unplaced_loads(LOADS_NETLIST, sdf)


# routed SPICE netlist

def routed_module():
    return {"modules": {"adc_logic": {
        "ports": {"therm": {"direction": "input", "bits": [2, 3], "offset": 1},
                  "clk": {"direction": "input", "bits": [4]}},
        "netnames": {"_00_": {"bits": [5]}, "retime_tap[1]": {"bits": [6]}},
        "cells": {"u1": {"type": "inv", "connections": {"A": [3], "Y": [5]}},
                  "u2": {"type": "inv", "connections": {"A": [4], "Y": [6]}}}}}}


def test_spef_lumped_capacitance():
    wires = gates_to_spice.read_spef(os.path.join(CASES, "routed.spef"))
    assert wires["retime_tap[1]"] == pytest.approx(0.5e-15)
    assert wires["therm[2]"] == pytest.approx(4e-15)


def test_gates_port_order_and_wires():
    wires = gates_to_spice.read_spef(os.path.join(CASES, "routed.spef"))
    text = gates_to_spice.convert(routed_module(), {"inv": ["Y", "A", "VDD", "VSS"]},
                                  "adc_logic", ports=["clk", "therm"], wires=wires)
    lines = text.split("\n")
    assert lines[0] == ".subckt adc_logic clk therm2 therm1 dvdd gnd"
    assert "Xu1 n00 therm2 dvdd gnd inv" in lines
    assert "Cwire0 n00 gnd 2e-15" in lines
    assert "Cwire1 retime_tap_1 gnd 5e-16" in lines
    assert "Cwire2 therm2 gnd 4e-15" in lines


def test_gates_port_order_must_list_every_port():
    with pytest.raises(ValueError, match="port order"):
        gates_to_spice.convert(routed_module(), {"inv": ["Y", "A", "VDD", "VSS"]},
                               "adc_logic", ports=["clk"])


def test_spef_net_not_in_netlist(tmp_path):
    spef = tmp_path / "other.spef"
    spef.write_text("*C_UNIT 1 FF\n\n*NAME_MAP\n*1 nokit_net\n\n*D_NET *1 2.0\n")
    wires = gates_to_spice.read_spef(str(spef))
    assert wires == {"nokit_net": pytest.approx(2e-15)}
    with pytest.raises(ValueError, match="not in the netlist"):
        gates_to_spice.convert(routed_module(), {"inv": ["Y", "A", "VDD", "VSS"]},
                               "adc_logic", wires=wires)


def test_spef_without_unit(tmp_path):
    spef = tmp_path / "bad.spef"
    spef.write_text("*D_NET *1 2.0\n")
    with pytest.raises(ValueError, match="garbled"):
        gates_to_spice.read_spef(str(spef))

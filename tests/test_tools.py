# ============================================================================
# test_tools.py  device lists, raw files and the gate netlist writer
# ============================================================================
import json
import os

import numpy
import pytest

import devices
import gates_to_spice
import merge_fingers
import stress
from rawfile import write_raw
from records import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# devices

def test_devices_flatten_names(tmp_path):
    status = devices.main([os.path.join(CASES, "chain.spice"), "--top", "chain",
                           "--instance", "xdut", "--output-dir", str(tmp_path)])
    assert status == 0
    rows = (tmp_path / "hbt_nodes.txt").read_text().split("\n")[1:]
    assert rows[0] == "xdut.xfirst.xq1 xdut.midp inp xdut.xfirst.tail"
    assert rows[3] == "xdut.xsecond.xq2 outn xdut.midn xdut.xsecond.tail"
    tails = (tmp_path / "tail_nodes.txt").read_text().split("\n")[1:]
    assert tails[0] == "xdut.xfirst.xm1 xdut.xfirst.tail vbn 0"
    assert tails[1] == "xdut.xsecond.xm1 xdut.xsecond.tail vbn 0"
    assert tails[2] == ""
    assert ".save v(xdut.midp)" in (tmp_path / "save.spice").read_text()


def test_devices_replaced_cell(tmp_path):
    status = devices.main([os.path.join(CASES, "chain.spice"), "--top", "chain",
                           "--instance", "xdut", "--output-dir", str(tmp_path),
                           "--replace", "pair=" + os.path.join(CASES, "pair_extracted.spice")])
    assert status == 0
    rows = (tmp_path / "hbt_nodes.txt").read_text().split("\n")[1:]
    assert rows[0] == "xdut.xfirst.x0 xdut.midp inp xdut.xfirst.tail"
    tails = (tmp_path / "tail_nodes.txt").read_text().split("\n")[1:]
    assert tails[0] == "xdut.xfirst.x2 xdut.xfirst.tail vbn 0"
    assert tails[1] == "xdut.xfirst.x3 xdut.xfirst.tail vbn 0"


def test_devices_replacement_without_cell(tmp_path, capsys):
    assert devices.main([os.path.join(CASES, "chain.spice"), "--top", "chain",
                         "--instance", "xdut", "--output-dir", str(tmp_path),
                         "--replace", "slice=" + os.path.join(CASES, "pair_extracted.spice")]) == 1
    assert "no subcircuit slice" in capsys.readouterr().err


def test_devices_missing_file(tmp_path, capsys):
    assert devices.main([str(tmp_path / "none.spice"), "--top", "chain", "--instance", "x",
                         "--output-dir", str(tmp_path)]) == 1
    assert "file not found" in capsys.readouterr().err


# merge_fingers

def test_merge_fingers_sums_flipped_finger(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "fingers.spice"), "--output", str(out)]) == 0
    lines = out.read_text().splitlines()
    devices_left = [line.split()[0] for line in lines if line.startswith("X")]
    assert devices_left == ["X0", "X2", "X3", "X5"]
    merged = next(line for line in lines if line.startswith("X0 "))
    fields = dict(field.split("=") for field in merged.split() if "=" in field)
    assert merged.split()[1:4] == ["tail", "vbn", "gnd"]
    assert float(fields["w"]) == pytest.approx(10e-6)
    assert float(fields["as"]) == pytest.approx(3.4e-12)
    assert float(fields["ad"]) == pytest.approx(1.9e-12)
    assert float(fields["ps"]) == pytest.approx(21.36e-6)
    assert fields["ng"] == "2" and fields["l"] == "1u"
    assert "C0 a gnd 1.5e-15" in lines


def test_merge_fingers_missing_width(tmp_path, capsys):
    case = tmp_path / "bad.spice"
    case.write_text(".subckt cell d g s b\nX0 d g s b sg13_lv_nmos l=0.13u as=1p ad=1p ps=1u pd=1u\n.ends\n")
    assert merge_fingers.main([str(case), "--output", str(tmp_path / "out.spice")]) == 1
    assert "no w" in capsys.readouterr().err


def test_merge_fingers_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--output", str(tmp_path / "o")]) == 1
    assert "merge_fingers:" in capsys.readouterr().err


# stress

def test_stress_worst_in_either_order():
    time = numpy.linspace(0, 1e-9, 5)
    vectors = {"v(c1)": numpy.full(5, 2.4), "v(e1)": numpy.full(5, 1.0),
               "v(b1)": numpy.full(5, 1.8), "v(c2)": numpy.array([2.0, 2.0, 2.6, 2.0, 2.0]),
               "v(e2)": numpy.full(5, 1.0), "v(b2)": numpy.full(5, 2.3), "time": time}
    first = [["q1", "c1", "b1", "e1"], ["q2", "c2", "b2", "e2"]]
    for hbts in (first, first[::-1]):
        vce, vce_at, vbc, vbc_at = stress.worst_hbt(vectors, hbts)
        assert (vce, vce_at) == (pytest.approx(1.6), "q2")
        assert (vbc, vbc_at) == (pytest.approx(0.3), "q2")


def test_stress_tail_sign():
    vectors = {"v(d1)": numpy.array([0.5, 0.3]), "v(d2)": numpy.array([0.6, 0.7]),
               "v(s)": numpy.array([0.1, 0.1])}
    tails = [["m1", "d1", "g", "s"], ["m2", "d2", "g", "0"]]
    assert stress.lowest_tail(vectors, tails) == (pytest.approx(0.2), "m1")
    assert stress.lowest_tail(vectors, tails[::-1]) == (pytest.approx(0.2), "m1")


def test_stress_cli(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    nodes = tmp_path / "nodes"
    nodes.mkdir()
    (nodes / "hbt_nodes.txt").write_text("instance collector base emitter\nq1 c b e\n")
    (nodes / "tail_nodes.txt").write_text("instance drain gate source\nm1 e vbn 0\n")
    write_raw(tmp_path / "stress.raw", {
        "time": numpy.array([0, 1e-9]), "v(c)": numpy.array([2.5, 2.4]),
        "v(b)": numpy.array([1.9, 1.9]), "v(e)": numpy.array([1.1, 0.8])})
    assert stress.main(["stress.raw", "--nodes", str(nodes)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:3] == ["vce_max_v = 1.6", "vbc_max_v = -0.5", "tail_vds_min_v = 0.8"]


def test_stress_leaves_out_power_up(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    nodes = tmp_path / "nodes"
    nodes.mkdir()
    (nodes / "hbt_nodes.txt").write_text("instance collector base emitter\nq1 c b e\n")
    (nodes / "tail_nodes.txt").write_text("instance drain gate source\nm1 e vbn 0\n")
    period = 1 / 1.5e9
    time = numpy.array([0, 100 * period, 151 * period, 160 * period])
    write_raw(tmp_path / "stress.raw", {
        "time": time, "v(fclk_value)": numpy.full(4, 1.5e9), "v(c)": numpy.array([2.5, 2.5, 2.4, 2.3]),
        "v(b)": numpy.full(4, 1.9), "v(e)": numpy.array([0.0, -0.2, 1.1, 1.0])})
    assert stress.main(["stress.raw", "--nodes", str(nodes), "--after", "150"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "vce_max_v = 1.3", "vbc_max_v = -0.4", "tail_vds_min_v = 1"]
    assert stress.main(["stress.raw", "--nodes", str(nodes), "--after", "200"]) == 1


def test_stress_rejects_truncated_and_unsaved(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": numpy.array([0, 1e-9]), "v(c)": numpy.array([2.5, 2.4])})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RecordError, match="expected 4"):
        stress.read_raw(str(path))
    with pytest.raises(RecordError, match="not saved"):
        stress.voltage({"v(a)": numpy.zeros(2)}, "b")
    with pytest.raises(RecordError, match="not found"):
        stress.read_raw(str(tmp_path / "none.raw"))


# gate netlist writer

def test_gates_connect_pins_by_name(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv Y A VDD VSS\n.ends\n.subckt ff Q CLK D RESET_B VDD VSS\n.ends\n")
    netlist = {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "d": {"direction": "input", "bits": [3, 4], "offset": 1},
                  "q": {"direction": "output", "bits": [5]}},
        "netnames": {"mid": {"bits": [6]}},
        "cells": {"u1": {"type": "inv", "connections": {"A": [3], "Y": [6]}},
                  "u2": {"type": "ff", "connections": {"D": [6], "CLK": [2],
                                                        "RESET_B": [4], "Q": [5]}}}}}}
    text = gates_to_spice.convert(netlist, gates_to_spice.read_cell_ports(str(cells)), "top")
    lines = text.split("\n")
    assert lines[0] == ".subckt top clk d2 d1 q dvdd gnd"
    assert lines[1] == "Xu1 mid d1 dvdd gnd inv"
    assert lines[2] == "Xu2 q clk mid d2 dvdd gnd ff"


def test_gates_reject_unknown_cell(tmp_path):
    netlist = {"modules": {"top": {"ports": {}, "netnames": {},
                                   "cells": {"u1": {"type": "nokit_inv", "connections": {}}}}}}
    with pytest.raises(ValueError, match="no SPICE subcircuit"):
        gates_to_spice.convert(netlist, {"inv": ["Y", "A"]}, "top")

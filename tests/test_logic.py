# ============================================================================
# test_logic.py  known answers for the logic bench and reset test
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

from records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "logic"))
import run_logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")
FAULT = os.path.join(ROOT, "tests", "cases", "faults", "vote_wrong_neighbour.patch")


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_bench_log_known_answer():
    figures = run_logic.read_figures(os.path.join(CASES, "bench.log"), run_logic.BENCH_FIGURES)
    assert figures == {"ramp_checks": 256, "codes_seen": 16, "bubble_checks": 240,
                       "late_checks": 720, "late_old_captures": 116, "late_new_captures": 58,
                       "failures": 2}


def test_garbled_bench_log_fails():
    with pytest.raises(RecordError):
        run_logic.read_figures(os.path.join(CASES, "garbled_bench.log"), run_logic.BENCH_FIGURES)


def test_bench_log_without_failures_fails():
    with pytest.raises(RecordError):
        run_logic.read_figures(os.path.join(CASES, "truncated_bench.log"), run_logic.BENCH_FIGURES)


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(RecordError):
        run_logic.read_figures(str(tmp_path / "none.log"), run_logic.BENCH_FIGURES)


def test_reset_log_known_answer():
    figures = run_logic.read_figures(os.path.join(CASES, "reset_rtl.log"), run_logic.RESET_FIGURES)
    assert figures == {"edges": 128, "unknown_outputs": 1}


def test_reset_figures_keep_each_view():
    figures = run_logic.combine({"rtl": {"edges": 128, "unknown_outputs": 1},
                                 "gates": {"edges": 130, "unknown_outputs": 6}})
    assert figures == {"unknown_outputs": 7, "edges": 258, "rtl_unknown_outputs": 1,
                       "gates_unknown_outputs": 6}


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------
def test_bench_passes_on_the_rtl(tmp_path):
    icarus()
    figures = run_logic.logic_bench(str(tmp_path))
    assert figures["failures"] == 0
    assert figures["ramp_checks"] == 256
    assert figures["codes_seen"] == 16
    assert figures["bubble_checks"] == 240
    assert figures["late_checks"] == 720


def test_bench_catches_the_vote_fault(tmp_path):
    icarus()
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", FAULT], cwd=tmp_path,
                   check=True, stdout=subprocess.DEVNULL)
    folder = tmp_path / "run"
    folder.mkdir()
    figures = run_logic.logic_bench(str(folder), rtl=[str(tmp_path / "rtl" / "adc_logic.sv")])
    assert figures["failures"] > 0


def test_reset_counts_an_output_register_without_reset(tmp_path):
    # code unknown at 15 edges from power-up and 6 in the second reset, 4 bits each
    icarus()
    figures = run_logic.logic_reset(str(tmp_path), os.path.join(CASES, "no_reset_logic.v"))
    assert figures["rtl_unknown_outputs"] == 0
    assert figures["gates_unknown_outputs"] == 84
    assert figures["unknown_outputs"] == 84


def test_reset_of_a_garbled_netlist_fails(tmp_path):
    icarus()
    with pytest.raises(RecordError):
        run_logic.logic_reset(str(tmp_path), os.path.join(CASES, "garbled_netlist.v"))


def test_reset_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        run_logic.logic_reset(str(tmp_path), str(tmp_path / "none.v"))


def test_runner_prints_no_figure_when_it_cannot_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "logic", "run_logic.py"),
                             "reset", "--netlist", str(tmp_path / "none.v"),
                             "--folder", str(tmp_path)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

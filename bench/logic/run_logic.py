#!/usr/bin/env python3
# ============================================================================
# run_logic.py  logic bench and reset test in Icarus
# ============================================================================
"""Compiles and runs the logic bench or the reset test and prints its figures."""

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCHES = os.path.join(ROOT, "bench", "logic")
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
from records import RecordError, run_folder  # noqa: E402

GATES = os.path.join("build", "flow", "adc_logic.v")

BENCH_FIGURES = ["ramp_checks", "codes_seen", "bubble_checks", "late_checks",
                 "late_old_captures", "late_new_captures", "failures"]
RESET_FIGURES = ["edges", "unknown_outputs"]

# ideal converter: unit gain, a T/H pole far above the clock, no offsets
LSB         = 0.025
GAIN        = 1
POLE_HZ     = 1e15
CUBIC       = 0
LOGIC_DELAY = 100e-12

FAILURE = re.compile(r"^\s*(ERROR|FATAL|Error)\b")


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def require(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    return path


def cell_models():
    """The kit's cell models, which the logic instantiates for its delay line."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RecordError("PDK_ROOT is not set, so the kit's cell models are unknown")
    folder = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [require(os.path.join(folder, name)) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]


def rtl_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise RecordError("rtl holds no SystemVerilog source")
    return sources


def write_parameters(folder):
    path = os.path.join(folder, "parameters.txt")
    with open(path, "w") as handle:
        handle.write(f"gain {GAIN}\npole_hz {POLE_HZ:g}\ncubic {CUBIC}\n")
        handle.write(f"logic_delay {LOGIC_DELAY:g}\n")
        for k in range(1, 16):
            handle.write(f"threshold_{k} {(k - 8) * LSB:.9g}\n")
    return path


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def compile_image(folder, top, sources, name):
    """Bench image. The cell models are read as libraries, so that only the
    cells which the design instantiates are elaborated."""
    command = ["iverilog", "-g2012", "-s", top, "-o", os.path.join(folder, f"{name}.vvp")]
    command += [require(path) for path in sources]
    for path in cell_models():
        command += ["-l", path]
    log = os.path.join(folder, f"{name}.compile.log")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"iverilog failed on {top}; see {log}")
    return command[command.index("-o") + 1]


def simulate(folder, image, name, arguments=()):
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run(["vvp", "-n", image, *arguments], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    stopped = [line for line in result.stdout.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or stopped:
        raise RecordError(f"{name} stopped with exit status {result.returncode}; see {log}")
    return log


def read_figures(path, names):
    """Integer figures of a bench log, each printed once as 'name = value'."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
            if not match:
                continue
            name, value = match.groups()
            if name not in names or name in found or not re.fullmatch(r"\d+", value):
                raise RecordError(f"{path}, line {number}: unparsed '{line.strip()}'")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} not printed")
    return found


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def logic_bench(folder, rtl=None):
    sources = [os.path.join(BENCHES, "logic_bench.sv"), os.path.join(ROOT, "model", "adc_model.sv")]
    image = compile_image(folder, "logic_bench", sources + (rtl or rtl_sources()), "logic_bench")
    parameters = write_parameters(folder)
    log = simulate(folder, image, "logic_bench", [f"+parameters={parameters}"])
    figures = read_figures(log, BENCH_FIGURES)
    if figures["failures"]:
        print(f"logic_bench: {figures['failures']} failed checks; see {log}", file=sys.stderr)
    return figures


def logic_reset(folder, netlist, rtl=None):
    """Reset test of the RTL and of a gate netlist, with the unknown outputs of both summed."""
    runs = {}
    for view, sources in (("rtl", rtl or rtl_sources()), ("gates", [netlist])):
        name = f"logic_reset_{view}"
        image = compile_image(folder, "logic_reset", [os.path.join(BENCHES, "logic_reset.sv")] + sources,
                              name)
        runs[view] = read_figures(simulate(folder, image, name), RESET_FIGURES)
    return combine(runs)


def combine(runs):
    figures = {"unknown_outputs": sum(run["unknown_outputs"] for run in runs.values()),
               "edges": sum(run["edges"] for run in runs.values())}
    for view, run in runs.items():
        figures[f"{view}_unknown_outputs"] = run["unknown_outputs"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bench", "reset"])
    parser.add_argument("--netlist", default=GATES, help="gate netlist for the reset test")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        folder = os.path.abspath(args.folder or run_folder())
        os.makedirs(folder, exist_ok=True)
        if args.bench == "bench":
            figures = logic_bench(folder)
        else:
            figures = logic_reset(folder, args.netlist)
    except RecordError as failure:
        print(f"logic_{args.bench}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# run_model.py  block runs at the corner, then the model in Icarus
# ============================================================================
"""Model bench: T/H and ladder runs, the converter's DC sweep and the model."""

import math
import os
import re
import subprocess
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_BENCHES = os.path.join(ROOT, "bench", "model")
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
from model_figures import (COMPARATORS, cubic_term, dnl_inl, edge_error_lsb,  # noqa: E402
                           gain_and_pole, held_gain, ladder_thresholds, ramp_edges,
                           static_gain, sweep_thresholds)
from records import RecordError, figure, run_folder  # noqa: E402
from spectrum import sndr_db  # noqa: E402
from waves import at, clock_period, cycle_instants, differential, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
HELD_FIRST   = 8
HELD_SAMPLES = 32
HELD_BIN     = 15
HELD_OFFSET  = 0.45

SINE_SAMPLES = 4096
SINE_BIN     = 1913          # 700.56 MHz at 1.5 GS/s
SINE_STEPS   = 32
RAMP_SAMPLES = 65536
RAMP_FROM    = -0.24
RAMP_TO      = 0.24

OFFSET_SIGMA = 3e-3
OFFSET_SEED  = 11
JITTER_RMS   = 1e-12
JITTER_SEED  = 23

# ngspice prints these on a failed analysis; a failed dynamic gmin step that
# true gmin stepping then recovers is only a warning.
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*\bop failed\b|.*timestep too small)",
                     re.IGNORECASE)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def expand(text):
    """Bench text with {root} set and the model's own includes inlined."""
    lines = []
    for line in text.replace("{root}", ROOT).splitlines():
        fields = line.split()
        if fields[:1] == [".include"] and os.path.dirname(fields[1]) == MODEL_BENCHES:
            with open(fields[1]) as handle:
                lines.append(expand(handle.read()))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(name, folder):
    """Run deck: title, the run's header and cells, then the bench body."""
    with open(os.path.join(MODEL_BENCHES, f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    text = f"{title}\n.include {header}\n.include {netlist}\n{expand(body)}\n"
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)


def simulate(name, folder, outputs):
    """Run one deck with ngspice; any failure raises."""
    write_deck(name, folder)
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # the kit's OSDI models are loaded by the configuration's .spiceinit
        config = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder))))
        environment["SPICE_USERINIT_DIR"] = os.path.join(config, "spice")
    start = time.process_time()
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = os.times()
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"{name}: ngspice exited with {result.returncode}")
    failed = [line for line in result.stdout.splitlines() if FAILURE.match(line)]
    if failed:
        raise RecordError(f"{name}: {failed[0].strip()}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise RecordError(f"{name}: {output} was not written")
    seconds = after.children_user - before.children_user + time.process_time() - start
    print(f"{name}: ngspice {seconds:.1f} s", file=sys.stderr)


def read_wrdata(path, vectors):
    """Vectors written by wrdata, which puts the scale before each one."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    if table.shape[1] != 2 * vectors or table.shape[0] < 3:
        raise RecordError(f"{path}: expected {2 * vectors} columns and three rows or more")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(vectors)]


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
def track_figures(folder):
    vectors = read_raw(os.path.join(folder, "track_op.raw"))
    top = float(differential(vectors, "topp,topn")[0])
    taps = [float(differential(vectors, f"tp{k},tn{k}")[0]) for k in range(1, COMPARATORS + 1)]
    _, vin, held = read_wrdata(os.path.join(folder, "track_dc.txt"), 2)
    _, pole = gain_and_pole(*read_wrdata(os.path.join(folder, "track_ac.txt"), 1))
    return static_gain(vin, held), pole, ladder_thresholds(top, taps)


def held_figures(folder):
    vectors = read_raw(os.path.join(folder, "held.raw"))
    instants = cycle_instants(clock_period(vectors), HELD_FIRST, HELD_SAMPLES, HELD_OFFSET)
    time_axis = vectors["time"]
    held = at(time_axis, differential(vectors, "topp,topn"), instants)
    # the input at each falling edge, where the T/H holds
    driven = at(time_axis, differential(vectors, "vinp,vinn"),
                cycle_instants(clock_period(vectors), HELD_FIRST, HELD_SAMPLES, 0.0))
    cubic, hd3 = cubic_term(held, HELD_BIN)
    return cubic, hd3, held_gain(held, driven, HELD_BIN)


def sweep_figures(folder):
    vectors = read_raw(os.path.join(folder, "sweep.raw"))
    vin = differential(vectors, "vinp,vinn")
    outputs = [differential(vectors, f"xadc.xarray.xs{k}.po,xadc.xarray.xs{k}.pn")
               for k in range(1, COMPARATORS + 1)]
    return sweep_thresholds(vin, outputs)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def write_parameters(path, gain, pole, cubic, levels, offsets):
    with open(path, "w") as handle:
        handle.write(f"gain {gain:.9g}\n")
        handle.write(f"pole_hz {pole:.9g}\n")
        handle.write(f"cubic {cubic:.9g}\n")
        for k, level in enumerate(levels, start=1):
            handle.write(f"threshold_{k} {level:.9g}\n")
        if offsets:
            handle.write(f"offset_sigma {OFFSET_SIGMA:.9g}\n")
            handle.write(f"offset_seed {OFFSET_SEED}\n")
            handle.write(f"jitter_rms {JITTER_RMS:.9g}\n")
            handle.write(f"jitter_seed {JITTER_SEED}\n")


def cell_models():
    """The kit's Verilog cell models, which the logic's delay line needs."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                          "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise RecordError(f"{path}: cell models not found")
    return paths


def compile_model(folder):
    image = os.path.join(folder, "adc_model.vvp")
    sources = [os.path.join(ROOT, "model", "adc_model_tb.sv"),
               os.path.join(ROOT, "model", "adc_model.sv"),
               os.path.join(ROOT, "rtl", "adc_logic.sv")]
    for path in cell_models():
        sources += ["-l", path]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog: {result.stdout.strip()}")
    return image


def run_model(image, folder, name, parameters, arguments):
    output = os.path.join(folder, f"{name}.txt")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["vvp", "-n", image, f"+parameters={parameters}",
                             f"+output={output}"] + arguments, cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", result.stdout):
        raise RecordError(f"model run {name} failed: see {name}.log")
    return read_codes(output)


def read_codes(path):
    """Input and code columns of the driver's record."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["sample", "input", "code"]:
        raise RecordError(f"{path}: missing header")
    inputs, codes = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3 or int(fields[0]) != number - 2:
                raise ValueError(line)
            inputs.append(float(fields[1]))
            codes.append(int(fields[2]))
        except ValueError as error:
            raise RecordError(f"{path}, line {number}: unparsed '{line}'") from error
    if not codes:
        raise RecordError(f"{path}: no samples")
    return numpy.array(inputs), numpy.array(codes)


def model_edges(gain, cubic, levels):
    """Input at which the static model reaches each threshold, by bisection.

    A compressive cubic turns over at 1/sqrt(-3 cubic), where the model
    holds its peak, so a threshold above that peak is never reached.
    """
    peak = 1.0 if cubic >= 0 else min(1.0, 1 / math.sqrt(-3 * cubic))
    edges = []
    for k, level in enumerate(levels, start=1):
        if abs(level) >= peak + cubic * peak ** 3:
            raise RecordError(f"threshold {k} lies beyond the T/H's peak output")
        low, high = -peak / gain, peak / gain
        for _ in range(80):
            middle = (low + high) / 2
            held = gain * middle + cubic * (gain * middle) ** 3
            low, high = (middle, high) if held < level else (low, middle)
        edges.append((low + high) / 2)
    return edges


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder = run_folder()
        simulate("track", folder, ["track_op.raw", "track_dc.txt", "track_ac.txt"])
        gain, pole, levels = track_figures(folder)
        simulate("held", folder, ["held.raw"])
        cubic, hd3, gain_700 = held_figures(folder)
        simulate("sweep", folder, ["sweep.raw"])
        transistor = sweep_figures(folder)

        image = compile_model(folder)
        clean = os.path.join(folder, "model_clean.txt")
        noisy = os.path.join(folder, "model_offsets.txt")
        write_parameters(clean, gain, pole, cubic, levels, offsets=False)
        write_parameters(noisy, gain, pole, cubic, levels, offsets=True)

        _, sine = run_model(image, folder, "sine", noisy,
                            ["+stimulus=sine", f"+samples={SINE_SAMPLES}", f"+bin={SINE_BIN}",
                             f"+steps={SINE_STEPS}", "+amplitude=0.2"])
        ramp = ["+stimulus=ramp", f"+samples={RAMP_SAMPLES}", "+steps=2",
                f"+from={RAMP_FROM}", f"+to={RAMP_TO}"]
        _, ramp_clean = run_model(image, folder, "ramp_clean", clean, ramp)
        _, ramp_noisy = run_model(image, folder, "ramp_offsets", noisy, ramp)

        sndr = sndr_db(sine, SINE_BIN)
        edges = ramp_edges(ramp_clean, RAMP_FROM, RAMP_TO)
        # the Icarus model must land on the edges of its own equations
        drift = edge_error_lsb(edges, model_edges(gain, cubic, levels))
        if drift > 0.02:
            raise RecordError(f"model ramp edges stray {drift:.3f} LSB from its static edges")
        error = edge_error_lsb(edges, transistor)
        dnl, inl = dnl_inl(ramp_noisy)
    except RecordError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    figure("sndr_db", sndr)
    figure("edge_error_lsb", error)
    figure("dnl_lsb", dnl)
    figure("inl_lsb", inl)
    figure("th_gain", gain)
    figure("th_pole_ghz", pole * 1e-9)
    figure("th_gain_700", gain_700)
    figure("th_hd3_dbc", hd3)
    figure("th_cubic", cubic)
    figure("lsb_mv", (edges[-1] - edges[0]) / (COMPARATORS - 1) * 1e3)
    used = os.times()
    print(f"model: {used.user + used.system + used.children_user + used.children_system:.1f} s "
          "of CPU", file=sys.stderr)
    with open(os.path.join(folder, "edges.txt"), "w") as handle:
        handle.write("comparator ladder_mv model_mv sweep_mv\n")
        for k in range(COMPARATORS):
            handle.write(f"{k + 1} {levels[k] * 1e3:.4f} {edges[k] * 1e3:.4f} "
                         f"{transistor[k] * 1e3:.4f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

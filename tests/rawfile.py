# ============================================================================
# rawfile.py  synthetic ngspice raw files for the post-script tests
# ============================================================================
import math
import os

import numpy

from records import RecordError

FCLK = 1.5e9
PERIOD = 1 / FCLK


def write_raw(path, vectors):
    """vectors: dict of name to array, 'time' first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = numpy.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + data)
    return str(path)


def timeline(cycles, per_cycle=200):
    return numpy.linspace(0, cycles * PERIOD, cycles * per_cycle + 1)


def staircase(time, values, offset=0.0):
    """values[n] from (n + offset) periods to (n + 1 + offset) periods."""
    index = numpy.clip(numpy.floor(time / PERIOD - offset).astype(int), 0, len(values) - 1)
    return numpy.asarray(values, dtype=float)[index]


def logic_clock(time, delay=0.4, level=1.2):
    """Logic clock rising at (n + delay) periods, high for half a period."""
    phase = numpy.mod(time / PERIOD - delay, 1.0)
    return numpy.where(phase < 0.5, level, 0.0)


def code_vectors(time, codes, latency, level=1.2, delay=0.4):
    """Bit nodes that show codes[n] from the logic clock edge at n + latency + delay."""
    codes = numpy.asarray(codes, dtype=int)
    vectors = {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
               "v(dvdd)": numpy.full(len(time), level),
               "v(ckl)": logic_clock(time, delay, level)}
    for bit in range(4):
        vectors[f"v(code{bit})"] = level * staircase(time, (codes >> bit) & 1, latency + delay)
    return vectors


def read_table(path, columns=None, min_rows=1):
    """Return a dict of column name to list of floats.

    Every row must have a number for every column. A missing file, a missing
    column, a short or non-numeric row, or a non-finite number is an error.
    """
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")

    names = lines[0]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise RecordError(f"{path}: no header line of column names")

    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise RecordError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)

    rows = len(lines) - 1
    if rows < min_rows:
        raise RecordError(f"{path}: {rows} rows, at least {min_rows} needed")
    for name in columns or []:
        if name not in table:
            raise RecordError(f"{path}: column '{name}' missing (have {', '.join(names)})")
    return table

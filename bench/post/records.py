# ============================================================================
# records.py  reading the per-cycle tables that the benches write
# ============================================================================
"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

import math
import os


class RecordError(Exception):
    """A bench table that is missing, empty or garbled."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return folder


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


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")

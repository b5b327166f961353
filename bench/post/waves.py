# ============================================================================
# waves.py  raw-file reading and once-a-cycle sampling
# ============================================================================
"""Binary ngspice raw files, clock crossings and values at given instants."""

import os

import numpy

from records import RecordError


def read_raw(path):
    """Real vectors of a binary ngspice raw file, by lower-case name."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise RecordError(f"{path}: complex data, expected real vectors")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise RecordError(f"{path}: garbled header")
    values = numpy.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise RecordError(f"{path}: {values.size} numbers, expected {count * points}")
    values = values.reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise RecordError(f"{path}: non-finite values")
    return {name: values[:, index] for index, name in enumerate(names)}


def vector(vectors, node):
    """Voltage of a node ('0' is ground) or a named vector."""
    if node == "0":
        return numpy.zeros_like(vectors["time"]) if "time" in vectors else 0.0
    for key in (f"v({node.lower()})", node.lower()):
        if key in vectors:
            return vectors[key]
    raise RecordError(f"node {node} was not saved")


def differential(vectors, pair):
    """'a,b' gives v(a) - v(b); a single name gives v(a)."""
    nodes = pair.split(",")
    if len(nodes) == 1:
        return vector(vectors, nodes[0])
    if len(nodes) != 2:
        raise RecordError(f"'{pair}' is neither a node nor a pair")
    return vector(vectors, nodes[0]) - vector(vectors, nodes[1])


def clock_period(vectors):
    frequency = vector(vectors, "fclk_value")
    value = float(numpy.atleast_1d(frequency)[0])
    if not 1e8 < value < 1e11:
        raise RecordError(f"clock frequency {value} Hz is out of range")
    return 1.0 / value


def crossings(time, signal, rising=True):
    """Instants at which signal crosses zero, by linear interpolation."""
    before, after = signal[:-1], signal[1:]
    hits = numpy.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = -before[hits] / (after[hits] - before[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def at(time, signal, instants):
    instants = numpy.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError(f"sampling instant outside the run ({instants.max():.4g} s > {time[-1]:.4g} s)")
    return numpy.interp(instants, time, signal)


def cycle_instants(period, first, count, offset):
    """(first + k + offset) * period for k = 0 .. count-1."""
    return (first + numpy.arange(count) + offset) * period


def edge_after(edges, instants, name="clock"):
    """First edge at or after each instant."""
    index = numpy.searchsorted(edges, instants)
    if numpy.any(index >= len(edges)):
        raise RecordError(f"no {name} edge after {instants[index >= len(edges)][0]:.4g} s")
    return edges[index]


def logic_clock_edges(vectors, node="ckl"):
    """Rising crossings of the logic clock through half the logic supply."""
    level = float(numpy.atleast_1d(vector(vectors, "dvdd"))[0])
    edges = crossings(vectors["time"], vector(vectors, node) - level / 2, rising=True)
    if len(edges) < 2:
        raise RecordError(f"logic clock {node} has {len(edges)} rising edges")
    return edges


def code_instants(vectors, first, count, latency):
    """Half a period after the logic clock edge that follows (n + latency) periods.

    The code of the sample held at n periods leaves the retime register on
    that edge, whatever the converter delay at the corner.
    """
    period = clock_period(vectors)
    nominal = cycle_instants(period, first, count, latency)
    return edge_after(logic_clock_edges(vectors), nominal, "logic clock") + period / 2


def codes_at(vectors, instants, bits=4):
    """Output code from the bit nodes code<bits-1> .. code0 at given instants."""
    time = vectors["time"]
    level = float(numpy.atleast_1d(vector(vectors, "dvdd"))[0])
    total = numpy.zeros(len(instants))
    for bit in range(bits):
        total += (2 ** bit) * at(time, vector(vectors, f"code{bit}"), instants) / level
    return total

#!/usr/bin/env python3
# ============================================================================
# capture.py  codes of the gate-level logic against the thermometer
# ============================================================================
"""Wrong codes of the logic as gates, each code against its thermometer."""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, figure, run_folder  # noqa: E402
from waves import at, crossings, logic_clock_edges, read_raw, vector  # noqa: E402


# ----------------------------------------------------------------------------
# Reference encoder
# ----------------------------------------------------------------------------
def expected_code(thermometer):
    """Code that the vote, Gray encoder and Gray-to-binary give.

    thermometer[k - 1] is comparator k, k = 1 .. 15.
    """
    if len(thermometer) != 15:
        raise RecordError(f"{len(thermometer)} thermometer bits, expected 15")
    padded = [1] + [int(bool(bit)) for bit in thermometer] + [0]
    voted = [0] * 16
    for k in range(1, 16):
        below, own, above = padded[k - 1], padded[k], padded[k + 1]
        voted[k] = (below & own) | (own & above) | (below & above)
    gray3 = voted[8]
    gray2 = voted[4] & (1 - voted[12])
    gray1 = (voted[2] & (1 - voted[6])) | (voted[10] & (1 - voted[14]))
    gray0 = ((voted[1] & (1 - voted[3])) | (voted[5] & (1 - voted[7]))
             | (voted[9] & (1 - voted[11])) | (voted[13] & (1 - voted[15])))
    bit3 = gray3
    bit2 = bit3 ^ gray2
    bit1 = bit2 ^ gray1
    bit0 = bit1 ^ gray0
    return 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def quiet_phase(edges, changes, period):
    """Phase after a clock edge farthest from every change of a bus.

    The phase of each change is taken against the clock edge before it, and
    the middle of the widest gap between those phases on the circle of one
    period is returned.
    """
    changes = numpy.asarray(changes, dtype=float)
    changes = changes[(changes > edges[0]) & (changes < edges[-1])]
    if changes.size == 0:
        raise RecordError("the bus never changes between the first and last clock edge")
    before = edges[numpy.searchsorted(edges, changes, side="right") - 1]
    phases = numpy.sort(numpy.mod(changes - before, period))
    gaps = numpy.diff(numpy.append(phases, phases[0] + period))
    widest = int(numpy.argmax(gaps))
    return float(numpy.mod(phases[widest] + gaps[widest] / 2, period)), float(gaps[widest])


def bus_changes(vectors, names, level):
    time = vectors["time"]
    changes = []
    for name in names:
        signal = vector(vectors, name) - level / 2
        changes.extend(crossings(time, signal, True))
        changes.extend(crossings(time, signal, False))
    return changes


def bits_at(vectors, names, instants, level):
    time = vectors["time"]
    values = numpy.array([at(time, vector(vectors, name), instants) for name in names])
    if numpy.any(numpy.abs(values - level / 2) < 0.3 * level):
        raise RecordError("a bit sits within 30 % of the middle of the supply at its sampling instant")
    return (values > level / 2).astype(int)


def wrong_codes(thermometers, codes, latency):
    """Codes that differ from the code of the thermometer latency edges before."""
    if latency < 0 or latency >= len(codes):
        raise RecordError(f"latency {latency} leaves no code to compare")
    wrong = 0
    for index in range(latency, len(codes)):
        if codes[index] != expected_code(thermometers[index - latency]):
            wrong += 1
    return wrong, len(codes) - latency


def best_latency(thermometers, codes, most=4):
    """Latency in clock edges with the fewest wrong codes, and that count.

    The same number of codes is compared at every latency tried, and a tie
    means the record cannot tell the latency, which fails.
    """
    span = len(codes) - most
    if span < 1:
        raise RecordError(f"{len(codes)} codes are too few to try latencies up to {most}")
    counts = []
    for latency in range(most + 1):
        wrong, _ = wrong_codes(thermometers[most - latency:], codes[most:], 0)
        counts.append(wrong)
    best = min(counts)
    if counts.count(best) > 1:
        raise RecordError(f"wrong codes by latency {counts} do not tell the latency apart")
    return counts.index(best), best, span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file with t1..t15, code3..code0, ckl and dvdd")
    parser.add_argument("--from-time", type=float, required=True,
                        help="first logic clock edge that counts, in seconds")
    parser.add_argument("--minimum", type=int, default=8, help="fewest codes compared")
    args = parser.parse_args(argv)

    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        level = float(numpy.atleast_1d(vector(vectors, "dvdd"))[0])
        edges = logic_clock_edges(vectors)
        period = float(numpy.median(numpy.diff(edges)))
        thermometer_names = [f"t{k}" for k in range(1, 16)]
        code_names = [f"code{bit}" for bit in range(4)]

        therm_phase, therm_gap = quiet_phase(edges, bus_changes(vectors, thermometer_names, level), period)
        code_phase, code_gap = quiet_phase(edges, bus_changes(vectors, code_names, level), period)
        counted = edges[(edges >= args.from_time) & (edges + period < vectors["time"][-1])]
        if len(counted) < args.minimum + 4:
            raise RecordError(f"{len(counted)} logic clock edges after {args.from_time:.4g} s, "
                              f"expected at least {args.minimum + 4}")
        thermometers = bits_at(vectors, thermometer_names, counted + therm_phase, level).T
        code_bits = bits_at(vectors, code_names, counted + code_phase, level)
        codes = [int(sum(code_bits[bit][index] << bit for bit in range(4)))
                 for index in range(len(counted))]
        latency, wrong, compared = best_latency(list(thermometers), codes)
    except RecordError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1

    print(f"capture: thermometer read {1e12 * therm_phase:.1f} ps after ckl "
          f"(quiet for {1e12 * therm_gap:.1f} ps), code {1e12 * code_phase:.1f} ps "
          f"(quiet for {1e12 * code_gap:.1f} ps)")
    print(f"capture: code follows its thermometer by {latency} logic clock edges")
    figure("codes_compared", compared)
    figure("wrong_codes", wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())

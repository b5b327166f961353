#!/usr/bin/env python3
# ============================================================================
# thresholds.py  comparator thresholds from a clocked ramp
# ============================================================================
"""Thresholds, DNL and offset from the master latch output early in regeneration.

For each comparator the ramp gives, once a cycle, the input (vin), the
master's differential output at a fixed instant early in regeneration (mK)
and the comparator's decision (dK, 0 or 1). The threshold is the input at
which mK crosses zero, interpolated between the two cycles on either side
of the decision flip, so it contains the offset of every stage up to the
latch.
"""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, figure, run_folder  # noqa: E402
from waves import (at, clock_period, crossings, cycle_instants, differential,  # noqa: E402
                   edge_after, logic_clock_edges, read_raw, vector)


def decision_flip(decisions):
    """Index of the first cycle decided 1, after which every cycle is 1."""
    bits = []
    for index, value in enumerate(decisions):
        if value not in (0.0, 1.0):
            raise RecordError(f"cycle {index}: decision {value} is neither 0 nor 1")
        bits.append(int(value))
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(flips) != 1 or bits[flips[0]] != 1:
        raise RecordError(f"decisions flip {len(flips)} times, expected one rise from 0 to 1")
    return flips[0]


# A cycle whose input lies inside the latch's metastable window can still
# read a small master output of the wrong sign at the sampling instant and
# then decide the other way. Such a reading, under this share of the other
# cycle's, counts as zero, so the threshold is that cycle's input. A larger
# one is an error.
METASTABLE_SHARE = 0.1


def threshold(vin, master, decisions):
    after = decision_flip(decisions)
    before = after - 1
    low, high = master[before], master[after]
    if 0 <= low < METASTABLE_SHARE * high:
        low = 0.0
    if METASTABLE_SHARE * low < high <= 0:
        high = 0.0
    if not (low < 0 < high or (low == 0) != (high == 0)):
        raise RecordError(
            f"master output {master[before]:.4g} V and {master[after]:.4g} V around the "
            "decision flip do not bracket zero")
    return vin[before] + (vin[after] - vin[before]) * (0 - low) / (high - low)


def dnl(thresholds):
    """Largest |code width / mean width - 1| over the inner codes."""
    if len(thresholds) < 3:
        raise RecordError("DNL needs at least three thresholds")
    widths = [upper - lower for lower, upper in zip(thresholds, thresholds[1:])]
    mean = (thresholds[-1] - thresholds[0]) / len(widths)
    if mean <= 0:
        raise RecordError("thresholds do not rise with the comparator index")
    return max(abs(width / mean - 1) for width in widths)


def thresholds_of(table, count):
    vin = table["vin"]
    return [threshold(vin, table[f"m{k}"], table[f"d{k}"]) for k in range(1, count + 1)]


def sample_ramp(vectors, args, count):
    """Per-cycle input, master output and decision of each comparator."""
    time = vectors["time"]
    period = clock_period(vectors)
    clock = differential(vectors, args.clock)
    rises = crossings(time, clock, rising=True)
    falls = crossings(time, clock, rising=False)
    nominal = cycle_instants(period, args.first, args.samples, 0.0)
    hold = edge_after(falls, nominal, "falling clock")
    latch = edge_after(rises, hold, "rising clock")
    # The logic clock rises after each falling sample-clock edge, so the
    # decision of a latching edge is read where the first register reads it.
    level = float(numpy.atleast_1d(vector(vectors, "dvdd"))[0])
    capture = edge_after(logic_clock_edges(vectors, args.capture), latch + period / 2, "logic clock")
    table = {"vin": list(at(time, differential(vectors, args.input),
                            hold if args.input_edge == "falling" else latch))}
    for k in range(1, count + 1):
        master = differential(vectors, args.master.format(k=k))
        decided = differential(vectors, args.decision.format(k=k))
        table[f"m{k}"] = list(at(time, master, latch + args.delay))
        table[f"d{k}"] = [1.0 if value > level / 2 else 0.0
                          for value in at(time, decided, capture)]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measure", choices=["dnl", "offset"])
    parser.add_argument("raw", help="raw file in the run folder")
    parser.add_argument("--clock", required=True, help="'p,n' clock pair at the comparators")
    parser.add_argument("--input", required=True, help="'p,n' input pair")
    parser.add_argument("--input-edge", choices=["falling", "rising"], required=True,
                        help="clock edge at which the input is sampled")
    parser.add_argument("--master", required=True, help="'p,n' master outputs, {k} for the index")
    parser.add_argument("--decision", required=True, help="decision node, {k} for the index")
    parser.add_argument("--capture", default="ckl", help="logic clock node")
    parser.add_argument("--delay", type=float, required=True,
                        help="seconds from the latching edge to the master sample")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--comparators", type=int, default=15)
    parser.add_argument("--output", help="write the thresholds (mV) to this file in the run folder")
    args = parser.parse_args(argv)

    count = args.comparators if args.measure == "dnl" else 1
    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        levels = thresholds_of(sample_ramp(vectors, args, count), count)
        if args.measure == "dnl":
            value = dnl(levels)
    except RecordError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1

    if args.output:
        with open(os.path.join(run_folder(), args.output), "w") as handle:
            handle.write("comparator threshold_mv\n")
            for k, level in enumerate(levels, start=1):
                handle.write(f"{k} {level * 1e3:.4f}\n")
    if args.measure == "dnl":
        figure("dnl_lsb", value)
        figure("lsb_mv", (levels[-1] - levels[0]) / (count - 1) * 1e3)
    else:
        figure("vos_mv", levels[0] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())

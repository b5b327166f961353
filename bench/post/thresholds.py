#!/usr/bin/env python3
# ============================================================================
# thresholds.py  comparator thresholds from a clocked ramp
# ============================================================================
"""Thresholds, DNL and offset from the master latch output just before it latches.

For each comparator the ramp gives, once a cycle, the input (vin), the
master's differential output at a fixed instant about its latching edge
(mK) and the comparator's decision (dK, 0 or 1). Read a few picoseconds
before the edge, the master still tracks its input, so the threshold is the
input at which mK crosses zero, interpolated between the two cycles whose
readings bracket zero. It contains the offsets of the preamplifier and the
master gain pair, but not that of the master latch pair, which acts only
after the edge. The master may cross zero one cycle before or after the
decision flip, where the latch resolved a small reading the other way;
such a cycle is counted as a disagreement. A crossing further from the
flip, or a second crossing, is an error.

The resolution of each threshold is the largest distance between the
linear interpolation and the zero of a higher-order polynomial through
the bracket and its neighbouring cycles: the cubic through two cycles on
either side, and the quadratics through the bracket and one neighbour on
either side.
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


def master_crossing(master, flip):
    """Index j of the zero crossing of the master between cycles j-1 and j.

    The master must cross zero once, rising, no more than one cycle from
    the decision flip.
    """
    signs = [value >= 0 for value in master]
    changes = [index for index in range(1, len(signs)) if signs[index] != signs[index - 1]]
    if not changes:
        raise RecordError("master output does not cross zero")
    if len(changes) > 1:
        raise RecordError(f"master output crosses zero {len(changes)} times, at cycles "
                          + ", ".join(str(index) for index in changes))
    crossing = changes[0]
    if not signs[crossing]:
        raise RecordError(f"master output falls through zero at cycle {crossing}")
    if abs(crossing - flip) > 1:
        raise RecordError(f"master output crosses zero at cycle {crossing}, "
                          f"{abs(crossing - flip)} cycles from the decision flip at {flip}")
    return crossing


def disagreements(master, decisions):
    """Cycles whose master reading's sign disagrees with the decision."""
    return sum(1 for value, bit in zip(master, decisions) if (value >= 0) != (bit == 1.0))


def zero_of(x, y):
    """Zero of the linear interpolation between two points of opposite sign."""
    return x[0] + (x[1] - x[0]) * (0 - y[0]) / (y[1] - y[0])


def fit_zero(x, y, low, high, guess):
    """Zero between low and high of the polynomial through the points, nearest guess."""
    span = high - low
    scaled = (numpy.asarray(x, dtype=float) - low) / span
    coefficients = numpy.polyfit(scaled, numpy.asarray(y, dtype=float), len(x) - 1)
    roots = numpy.roots(coefficients)
    roots = roots[numpy.abs(roots.imag) < 1e-9].real
    inside = roots[(roots >= 0) & (roots <= 1)]
    if inside.size == 0:
        raise RecordError("no zero of the higher-order fit inside the bracket")
    zeros = low + inside * span
    return float(zeros[numpy.argmin(numpy.abs(zeros - guess))])


def threshold(vin, master, decisions):
    """Threshold (V), its resolution (V), master gain and disagreements of one comparator.

    The resolution is the largest distance from the linear interpolation to
    the zero of a higher-order fit through neighbouring cycles.
    """
    if len(master) != len(decisions) or len(vin) != len(decisions):
        raise RecordError("input, master and decision records differ in length")
    flip = decision_flip(decisions)
    j = master_crossing(master, flip)
    level = zero_of(vin[j - 1:j + 1], master[j - 1:j + 1])
    fits = []
    for first, last in ((j - 2, j + 2), (j - 2, j + 1), (j - 1, j + 2)):
        if first >= 0 and last <= len(vin):
            fits.append(fit_zero(vin[first:last], master[first:last], vin[j - 1], vin[j], level))
    if not fits:
        raise RecordError(f"no cycle beside the bracket at cycles {j - 1} and {j} "
                          "for a higher-order fit")
    resolution = max(abs(value - level) for value in fits)
    gain = (master[j] - master[j - 1]) / (vin[j] - vin[j - 1])
    return {"threshold": level, "resolution": resolution, "gain": gain,
            "disagreements": disagreements(master, decisions), "crossing": j, "flip": flip}


def dnl(thresholds):
    """Largest |code width / mean width - 1| over the inner codes."""
    if len(thresholds) < 3:
        raise RecordError("DNL needs at least three thresholds")
    widths = [upper - lower for lower, upper in zip(thresholds, thresholds[1:])]
    mean = (thresholds[-1] - thresholds[0]) / len(widths)
    if mean <= 0:
        raise RecordError("thresholds do not rise with the comparator index")
    return max(abs(width / mean - 1) for width in widths)


def comparators_of(table, count):
    """threshold() of each comparator; an error names the comparator."""
    vin = table["vin"]
    found = []
    for k in range(1, count + 1):
        try:
            found.append(threshold(vin, table[f"m{k}"], table[f"d{k}"]))
        except RecordError as error:
            raise RecordError(f"comparator {k}: {error}") from None
    return found


def thresholds_of(table, count):
    return [found["threshold"] for found in comparators_of(table, count)]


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
    # The master is read at latch + delay, before the edge for a negative
    # delay, and must stay within the cycle: after its hold edge and before
    # the next one.
    if numpy.any(numpy.diff(hold) < period / 2):
        raise RecordError("two cycles read the same clock edge")
    sample = latch + args.delay
    index = numpy.searchsorted(falls, latch)
    following = numpy.where(index < len(falls), falls[numpy.minimum(index, len(falls) - 1)],
                            numpy.inf)
    if numpy.any(sample <= hold) or numpy.any(sample >= following):
        raise RecordError(f"master sample {args.delay:.3g} s from the latching edge "
                          "falls outside its cycle")
    # The logic clock rises after each falling sample-clock edge, so the
    # decision of a latching edge is read where the first register reads it.
    level = float(numpy.atleast_1d(vector(vectors, "dvdd"))[0])
    capture = edge_after(logic_clock_edges(vectors, args.capture), latch + period / 2, "logic clock")
    table = {"vin": list(at(time, differential(vectors, args.input),
                            hold if args.input_edge == "falling" else latch))}
    for k in range(1, count + 1):
        master = differential(vectors, args.master.format(k=k))
        decided = differential(vectors, args.decision.format(k=k))
        table[f"m{k}"] = list(at(time, master, sample))
        table[f"d{k}"] = [1.0 if value > level / 2 else 0.0
                          for value in at(time, decided, capture)]
    return table


def cycle_count(text):
    """A cycle count; signoff passes a parameter such as cycles=96 on as 96.0."""
    value = float(text)
    if value != int(value) or value < 2:
        raise argparse.ArgumentTypeError(f"{text} is not a cycle count")
    return int(value)


def arguments():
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
                        help="seconds from the latching edge to the master sample, negative "
                        "before it (write --delay=-5e-12)")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--samples", type=cycle_count, required=True,
                        help="cycles read (a whole number, 96.0 taken as 96)")
    parser.add_argument("--comparators", type=int, default=15)
    parser.add_argument("--output", help="write the thresholds (mV) to this file in the run folder")
    return parser


def main(argv=None):
    args = arguments().parse_args(argv)

    count = args.comparators if args.measure == "dnl" else 1
    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        found = comparators_of(sample_ramp(vectors, args, count), count)
        levels = [item["threshold"] for item in found]
        if args.measure == "dnl":
            value = dnl(levels)
    except RecordError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1

    if args.output:
        with open(os.path.join(run_folder(), args.output), "w") as handle:
            handle.write("comparator threshold_mv resolution_mv gain crossing flip disagreements\n")
            for k, item in enumerate(found, start=1):
                handle.write(f"{k} {item['threshold'] * 1e3:.4f} {item['resolution'] * 1e3:.4f} "
                             f"{item['gain']:.3f} {item['crossing']} {item['flip']} "
                             f"{item['disagreements']}\n")
    resolution = max(item["resolution"] for item in found)
    if args.measure == "dnl":
        lsb = (levels[-1] - levels[0]) / (count - 1)
        figure("dnl_lsb", value)
        figure("lsb_mv", lsb * 1e3)
        figure("resolution_lsb", resolution / lsb)
    else:
        figure("vos_mv", levels[0] * 1e3)
        figure("resolution_mv", resolution * 1e3)
    print(f"master_disagreements = {sum(item['disagreements'] for item in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

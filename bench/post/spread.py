#!/usr/bin/env python3
# ============================================================================
# spread.py  settling-error spread between ladder taps
# ============================================================================
"""RMS spread of the ladder taps' settling error between comparators.

At each sample the error of tap k is its differential voltage less the
differential ladder top. Each tap's mean error over the record is its static
step and is removed. The spread is the rms over samples of the standard
deviation of the errors across taps.
"""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, figure, run_folder  # noqa: E402
from waves import at, clock_period, cycle_instants, differential, read_raw  # noqa: E402


def settling_spread(top, taps):
    """top: samples of the top; taps: array (taps, samples)."""
    taps = numpy.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[0] < 2 or taps.shape[1] < 2:
        raise RecordError("need at least two taps and two samples")
    errors = taps - numpy.asarray(top, dtype=float)[None, :]
    errors -= errors.mean(axis=1, keepdims=True)
    return float(numpy.sqrt(numpy.mean(errors.var(axis=0))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="raw file in the run folder")
    parser.add_argument("--top", required=True, help="'p,n' ladder top pair")
    parser.add_argument("--tap", required=True, help="'p,n' tap pair, {k} for the index")
    parser.add_argument("--taps", type=int, default=15)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--offset", type=float, required=True,
                        help="periods from the start of a cycle to its sample")
    args = parser.parse_args(argv)

    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        time = vectors["time"]
        instants = cycle_instants(clock_period(vectors), args.first, args.samples, args.offset)
        top = at(time, differential(vectors, args.top), instants)
        taps = [at(time, differential(vectors, args.tap.format(k=k)), instants)
                for k in range(1, args.taps + 1)]
        value = settling_spread(top, taps)
    except RecordError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    figure("settle_spread_mv", value * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# stress.py  worst HBT voltages and tail headroom from a raw file
# ============================================================================
"""Largest VCE and VBC of every npn13G2, and smallest tail VDS, over a run."""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, figure, run_folder  # noqa: E402
from waves import clock_period, read_raw, vector as voltage  # noqa: E402


def after(vectors, periods):
    """Only the time points from the given number of clock periods on."""
    if periods <= 0:
        return vectors
    start = periods * clock_period(vectors)
    keep = vectors["time"] >= start
    if not numpy.any(keep):
        raise RecordError(f"the run ends before {start:.4g} s")
    return {name: values[keep] for name, values in vectors.items()}


def read_nodes(path, width=4):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found; run make logic")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()][1:]
    for row in rows:
        if len(row) != width:
            raise RecordError(f"{path}: garbled row {' '.join(row)}")
    return rows


def worst_hbt(vectors, hbts):
    """(largest VCE, its instance, largest VBC, its instance)."""
    if not hbts:
        raise RecordError("no HBT listed")
    vce_worst = vbc_worst = (-numpy.inf, "")
    for name, collector, base, emitter in hbts:
        vc, vb, ve = (voltage(vectors, node) for node in (collector, base, emitter))
        vce = numpy.max(vc - ve)
        vbc = numpy.max(vb - vc)
        vce_worst = max(vce_worst, (float(vce), name))
        vbc_worst = max(vbc_worst, (float(vbc), name))
    return vce_worst + vbc_worst


def lowest_tail(vectors, tails):
    if not tails:
        raise RecordError("no tail listed")
    return min((float(numpy.min(voltage(vectors, drain) - voltage(vectors, source))), name)
               for name, drain, _, source in tails)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file in the run folder")
    parser.add_argument("--nodes", default="build/stress", help="folder of devices.py's lists")
    parser.add_argument("--after", type=float, default=0.0,
                        help="clock periods to leave out at the start (power-up)")
    args = parser.parse_args(argv)
    try:
        vectors = after(read_raw(os.path.join(run_folder(), args.raw)), args.after)
        hbts = read_nodes(os.path.join(args.nodes, "hbt_nodes.txt"))
        tails = read_nodes(os.path.join(args.nodes, "tail_nodes.txt"))
        vce, vce_at, vbc, vbc_at = worst_hbt(vectors, hbts)
        vds, vds_at = lowest_tail(vectors, tails)
    except RecordError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    figure("vce_max_v", vce)
    figure("vbc_max_v", vbc)
    figure("tail_vds_min_v", vds)
    print(f"worst VCE at {vce_at}, worst VBC at {vbc_at}, lowest tail VDS at {vds_at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

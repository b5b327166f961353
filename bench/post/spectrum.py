#!/usr/bin/env python3
# ============================================================================
# spectrum.py  SNDR and harmonic distortion of coherent records
# ============================================================================
"""Coherent DFT figures of a record of one sample a clock cycle."""

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import integer_codes  # noqa: E402
from records import RecordError, figure, run_folder  # noqa: E402
from waves import (at, clock_period, code_instants, codes_at, cycle_instants,  # noqa: E402
                   differential, read_raw)


def power_spectrum(samples):
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 8:
        raise RecordError(f"a record needs at least 8 samples, got {values.size}")
    spectrum = numpy.fft.rfft(values - values.mean())
    return numpy.abs(spectrum) ** 2


def folded_bin(harmonic, signal_bin, length):
    index = (harmonic * signal_bin) % length
    return min(index, length - index)


def check_coherent(signal_bin, length):
    if not 0 < signal_bin < length / 2:
        raise RecordError(f"signal bin {signal_bin} outside 1..{length // 2 - 1}")
    if math.gcd(signal_bin, length) != 1:
        raise RecordError(f"signal bin {signal_bin} shares a factor with {length} samples")


def sndr_db(samples, signal_bin):
    power = power_spectrum(samples)
    check_coherent(signal_bin, len(samples))
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise RecordError("no signal in the signal bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def harmonic_dbc(samples, signal_bin, harmonic):
    power = power_spectrum(samples)
    check_coherent(signal_bin, len(samples))
    index = folded_bin(harmonic, signal_bin, len(samples))
    if index == signal_bin or index == 0:
        raise RecordError(f"harmonic {harmonic} folds onto bin {index}")
    if power[signal_bin] <= 0:
        raise RecordError("no signal in the signal bin")
    return 10 * math.log10(max(power[index], 1e-300) / power[signal_bin])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=["sndr", "hd3"])
    parser.add_argument("raw", help="raw file in the run folder")
    parser.add_argument("--signal", help="node or 'p,n' pair to sample; default the output code")
    parser.add_argument("--first", type=int, required=True, help="first sampled cycle")
    parser.add_argument("--samples", type=int, required=True, help="record length")
    parser.add_argument("--offset", type=float,
                        help="periods from the start of a cycle to its sample (--signal)")
    parser.add_argument("--latency", type=int,
                        help="logic clock edges from a sample to its code (output code)")
    parser.add_argument("--bin", type=int, required=True, help="signal bin of the record")
    parser.add_argument("--table", help="also write the record to this file in the run folder")
    args = parser.parse_args(argv)

    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        if args.signal:
            if args.offset is None:
                raise RecordError("--signal needs --offset")
            period = clock_period(vectors)
            instants = cycle_instants(period, args.first, args.samples, args.offset)
            record = at(vectors["time"], differential(vectors, args.signal), instants)
        else:
            if args.latency is None:
                raise RecordError("the output code needs --latency")
            instants = code_instants(vectors, args.first, args.samples, args.latency)
            record = integer_codes(codes_at(vectors, instants))
        value = (sndr_db(record, args.bin) if args.measure == "sndr"
                 else harmonic_dbc(record, args.bin, 3))
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    if args.table:
        with open(os.path.join(run_folder(), args.table), "w") as handle:
            handle.write("sample value\n")
            for index, sample in enumerate(record):
                handle.write(f"{index} {sample:.6g}\n")
    figure("sndr_db" if args.measure == "sndr" else "hd3_dbc", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())

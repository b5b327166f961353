#!/usr/bin/env python3
# ============================================================================
# codes.py  codes seen and reversals over a ramp
# ============================================================================
"""Code checks of a ramp record of one output code a clock cycle."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, figure, run_folder  # noqa: E402
from waves import code_instants, codes_at, read_raw  # noqa: E402


def integer_codes(values, bits=4):
    codes = []
    for index, value in enumerate(values):
        code = round(value)
        if abs(value - code) > 0.1 or not 0 <= code < 2 ** bits:
            raise RecordError(f"sample {index}: {value} is not a {bits}-bit code")
        codes.append(code)
    return codes


def write_codes(path, codes):
    with open(path, "w") as handle:
        handle.write("sample code\n")
        for index, code in enumerate(codes):
            handle.write(f"{index} {code}\n")


def codes_seen(codes):
    return len(set(codes))


def code_reversals(codes, rising=True):
    """Steps against the ramp's direction; a repeated code is no reversal."""
    steps = [after - before for before, after in zip(codes, codes[1:])]
    return sum(1 for step in steps if (step < 0 if rising else step > 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file with code3..code0, ckl, dvdd and fclk_value")
    parser.add_argument("--first", type=int, required=True, help="first sampled cycle")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--latency", type=int, required=True,
                        help="logic clock edges from a sample to its code")
    parser.add_argument("--falling", action="store_true", help="the ramp falls")
    parser.add_argument("--table", help="also write the codes to this file in the run folder")
    args = parser.parse_args(argv)

    try:
        vectors = read_raw(os.path.join(run_folder(), args.raw))
        instants = code_instants(vectors, args.first, args.samples, args.latency)
        codes = integer_codes(codes_at(vectors, instants))
    except RecordError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    if args.table:
        write_codes(os.path.join(run_folder(), args.table), codes)
    figure("codes_seen", codes_seen(codes))
    figure("code_reversals", code_reversals(codes, rising=not args.falling))
    return 0


if __name__ == "__main__":
    sys.exit(main())

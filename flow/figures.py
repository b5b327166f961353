#!/usr/bin/env python3
# ============================================================================
# figures.py  flow figures from the route log and timing reports
# ============================================================================
"""Print the flow bench's figures; fail when one cannot be read."""

import argparse
import os
import re
import sys

CORNERS = ("slow", "fast")
TIMING = ("setup_slack_ns", "hold_slack_ns", "code_earliest_ns", "code_latest_ns",
          "unconstrained_endpoints", "unannotated_drivers")
ROUTE_LOG = os.path.join("orfs", "logs", "ihp-sg13g2", "adc_logic", "base", "5_2_route.log")


class FigureError(Exception):
    pass


def read_pairs(path, names):
    """Named numbers from a file of 'name value' lines; all must be there."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 2 and fields[0] in names:
                    values[fields[0]] = float(fields[1])
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error
    except ValueError as error:
        raise FigureError(f"{path}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return values


def route_violations(path):
    """Violations left after detailed routing: design rules and antennas."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error
    if "Complete detail routing" not in text:
        raise FigureError(f"{path}: detailed routing did not complete")
    drc = re.findall(r"Number of violations = (\d+)\.", text)
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not drc or not antenna:
        raise FigureError(f"{path}: no violation count found")
    return int(drc[-1]) + int(antenna[-1])


def read_period(sdc_path):
    try:
        with open(sdc_path) as handle:
            match = re.search(r"^\s*set\s+period\s+(\S+)\s*$", handle.read(), re.MULTILINE)
        return float(match.group(1))
    except (OSError, AttributeError, ValueError) as error:
        raise FigureError(f"{sdc_path}: no period") from error


def figures(folder, period):
    """Figure lines, and the errors met on the way."""
    lines = []
    errors = []

    try:
        lines.append(("route_violations", f"{route_violations(os.path.join(folder, ROUTE_LOG))}"))
    except FigureError as error:
        errors.append(str(error))

    timing = {}
    for corner in CORNERS:
        try:
            timing[corner] = read_pairs(os.path.join(folder, f"timing_{corner}.txt"), TIMING)
        except FigureError as error:
            errors.append(str(error))
    if len(timing) == len(CORNERS):
        for corner, values in timing.items():
            if values["unconstrained_endpoints"] or values["unannotated_drivers"]:
                errors.append(f"{corner}: unconstrained endpoints or unannotated drivers")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            worst = min(values[name] for values in timing.values())
            lines.append((name, f"{worst:.4f}"))
        for corner, values in timing.items():
            lines.append((f"setup_slack_{corner}_ns", f"{values['setup_slack_ns']:.4f}"))
            lines.append((f"hold_slack_{corner}_ns", f"{values['hold_slack_ns']:.4f}"))
        for corner, values in timing.items():
            earliest, latest = values["code_earliest_ns"], values["code_latest_ns"]
            lines.append((f"code_earliest_{corner}_ns", f"{earliest:.4f}"))
            lines.append((f"code_latest_{corner}_ns", f"{latest:.4f}"))
            lines.append((f"code_valid_{corner}_ns", f"{period + earliest - latest:.4f}"))

    wrong = []
    for corner in CORNERS:
        try:
            wrong.append(read_pairs(os.path.join(folder, f"sdf_{corner}.txt"),
                                    ("wrong_codes",))["wrong_codes"])
        except FigureError as error:
            errors.append(str(error))
    if len(wrong) == len(CORNERS):
        lines.append(("sdf_wrong_codes", f"{int(sum(wrong))}"))
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="flow output folder")
    parser.add_argument("--sdc", default=os.path.join(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__))), "rtl", "adc_logic.sdc"))
    args = parser.parse_args(argv)
    try:
        period = read_period(args.sdc)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    lines, errors = figures(args.folder, period)
    for name, value in lines:
        print(f"{name} = {value}")
    for error in errors:
        print(f"figures: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

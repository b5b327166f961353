#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py  parallel MOS fingers of an extracted netlist merged
# ============================================================================
"""Merge the parallel MOS fingers of an extracted subcircuit and drop dummies.

Magic writes every finger of a multi-finger or multiplied MOS as a device of
its own, and the preamp's dummy HBTs as devices with all three terminals on
one net. Both cost simulation time and carry no current. Fingers with the same
model, gate, bulk, length and drain-source pair become one device with the
summed width, areas and perimeters and ng equal to the finger count, which is
how the schematic writes them. Capacitors, resistors and every other device
are kept as they are.
"""

import argparse
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
HBT = ("npn13g2",)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    """SPICE number with an optional scale letter (5u, 1.598p, 2e-6)."""
    text = text.lower()
    scale = 1.0
    if text and text[-1] in SUFFIX:
        scale = SUFFIX[text[-1]]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def spice(value):
    return f"{value:.6g}"


def logical_lines(lines):
    joined = []
    for raw in lines:
        text = raw.rstrip("\n")
        if text.startswith("+"):
            if not joined:
                raise NetlistError("continuation before any line")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def split_device(text):
    fields = text.split()
    words = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
    if len(words) < 2:
        raise NetlistError(f"device without nodes: {text}")
    return fields[0], words[:-1], words[-1].lower(), params


def merge(lines):
    """Lines of the merged netlist, and (fingers merged, dummies dropped)."""
    out = []
    groups = {}
    merged = dropped = 0
    for text in logical_lines(lines):
        fields = text.split()
        if not fields or fields[0][0] not in "Xx":
            out.append(text)
            continue
        name, nodes, model, params = split_device(text)

        if model in HBT and len(set(nodes[:3])) == 1:
            dropped += 1
            continue

        if model not in MOS:
            out.append(text)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: {len(nodes)} nodes for a MOS")
        for key in SUMMED:
            if key not in params:
                raise NetlistError(f"{name}: no {key}")
        drain, gate, source, bulk = nodes
        fixed = tuple(sorted((key, value) for key, value in params.items()
                             if key not in SUMMED and key != "ng"))
        key = (model, gate, bulk, tuple(sorted((drain, source))), fixed)
        fingers = int(number(params.get("ng", "1")))
        if key not in groups:
            groups[key] = {"index": len(out), "name": name, "nodes": nodes, "fixed": fixed,
                           "ng": fingers, **{item: number(params[item]) for item in SUMMED}}
            out.append(None)
            continue
        group = groups[key]
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2])
        for item in SUMMED:
            group[item] += number(params[SWAPPED.get(item, item) if flipped else item])
        group["ng"] += fingers
        merged += 1

    for (model, _, _, _, _), group in groups.items():
        words = [group["name"], *group["nodes"], model]
        words += [f"{item}={spice(group[item])}" for item in SUMMED]
        words += [f"ng={group['ng']}"] + [f"{key}={value}" for key, value in group["fixed"]]
        out[group["index"]] = " ".join(words)
    return out, merged, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        out, merged, dropped = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in out):
        print(f"merge_fingers: {args.netlist}: no subcircuit", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* Generated by tools/merge_fingers.py from {args.netlist}; do not edit\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {merged} fingers merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())

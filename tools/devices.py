#!/usr/bin/env python3
# ============================================================================
# devices.py  flattened HBT and tail lists of the converter
# ============================================================================
"""List every npn13G2 and every tail NMOS of a hierarchy with ngspice names.

A tail is a thick-oxide NMOS with its source on ground that is not
diode-connected.

The stress bench saves only the terminals named here, and its post script
reads this list to find the largest collector-emitter and base-collector
voltage and the smallest tail drain-source voltage.
"""

import argparse
import os
import sys

HBT = "npn13g2"
NMOS = ("sg13_hv_nmos",)


class NetlistError(Exception):
    pass


def logical_lines(path, seen=None):
    """Lines of a SPICE file with includes expanded, continuations joined."""
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: file not found")
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation before any line")
                lines[-1] += " " + text[1:]
                continue
            fields = text.split()
            if fields[0].lower() == ".include":
                name = fields[1].strip("'\"")
                lines += logical_lines(os.path.join(os.path.dirname(path), name), seen)
                continue
            lines.append(text)
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = subcircuits.setdefault(fields[1].lower(), {"ports": ports, "body": []})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current["body"].append(fields)
    return subcircuits


def instance_parts(fields):
    words = [field for field in fields[1:] if "=" not in field]
    return fields[0].lower(), [word.lower() for word in words[:-1]], words[-1].lower()


def flatten(subcircuits, top, path, nets, leaves):
    definition = subcircuits[top]
    if len(nets) != len(definition["ports"]):
        raise NetlistError(f"{top}: {len(nets)} nets for {len(definition['ports'])} ports")
    mapping = dict(zip(definition["ports"], nets))

    def resolve(node):
        if node in mapping:
            return mapping[node]
        if node == "0":
            return "0"
        return f"{path}.{node}"

    for fields in definition["body"]:
        name, nodes, kind = instance_parts(fields)
        resolved = [resolve(node) for node in nodes]
        if kind in subcircuits:
            flatten(subcircuits, kind, f"{path}.{name}", resolved, leaves)
        else:
            leaves.append((f"{path}.{name}", kind, resolved))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True, help="instance name of the top in the bench")
    parser.add_argument("--ground", default="gnd", help="top port that the bench ties to 0")
    parser.add_argument("--output-dir", required=True)
    parser.add_argument("--replace", action="append", default=[], metavar="CELL=NETLIST",
                        help="take CELL from another netlist, such as its extracted layout")
    args = parser.parse_args(argv)

    try:
        subcircuits = read_subcircuits(args.netlist)
        for item in args.replace:
            cell, _, netlist = item.partition("=")
            if not cell or not netlist:
                raise NetlistError(f"--replace {item}: give CELL=NETLIST")
            replacement = read_subcircuits(netlist)
            if cell.lower() not in replacement:
                raise NetlistError(f"{netlist}: no subcircuit {cell}")
            subcircuits[cell.lower()] = replacement[cell.lower()]
        top = args.top.lower()
        if top not in subcircuits:
            raise NetlistError(f"{args.netlist}: no subcircuit {args.top}")
        nets = ["0" if port == args.ground else port for port in subcircuits[top]["ports"]]
        leaves = []
        flatten(subcircuits, top, args.instance.lower(), nets, leaves)
    except NetlistError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    hbts = [(path, nodes) for path, kind, nodes in leaves if kind == HBT]

    # extracted fingers may list either diffusion first
    tails = []
    for path, kind, nodes in leaves:
        if kind not in NMOS:
            continue
        if nodes[0] == "0" and nodes[2] != "0":
            nodes = [nodes[2], nodes[1], nodes[0]] + nodes[3:]
        if nodes[2] == "0" and nodes[1] != nodes[0]:
            tails.append((path, nodes))
    if not hbts:
        print("devices: no npn13G2 found", file=sys.stderr)
        return 1

    os.makedirs(args.output_dir, exist_ok=True)
    with open(os.path.join(args.output_dir, "hbt_nodes.txt"), "w") as handle:
        handle.write("instance collector base emitter\n")
        for path, nodes in hbts:
            handle.write(f"{path} {nodes[0]} {nodes[1]} {nodes[2]}\n")
    with open(os.path.join(args.output_dir, "tail_nodes.txt"), "w") as handle:
        handle.write("instance drain gate source\n")
        for path, nodes in tails:
            handle.write(f"{path} {nodes[0]} {nodes[1]} {nodes[2]}\n")
    saved = sorted({node for _, nodes in hbts + tails for node in nodes[:3]} - {"0"})
    with open(os.path.join(args.output_dir, "save.spice"), "w") as handle:
        handle.write("* Generated by tools/devices.py; do not edit\n")
        for node in saved:
            handle.write(f".save v({node})\n")
    print(f"devices: {len(hbts)} HBTs, {len(tails)} tail NMOS, {len(saved)} nodes saved")
    return 0


if __name__ == "__main__":
    sys.exit(main())

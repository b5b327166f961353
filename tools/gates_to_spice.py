#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py  Yosys JSON gate netlist to a SPICE subcircuit
# ============================================================================
"""Write a gate netlist as a SPICE subcircuit of kit standard cells.

Pins are connected by name, in the port order of each cell's own SPICE
subcircuit, so the result does not depend on the order in which Yosys read
the Liberty pins. Wire capacitances of a routed netlist can be added from
its SPEF, each net lumped to ground.
"""

import argparse
import json
import re
import sys


def read_cell_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise ValueError(f"no .subckt found in {spice_path}")
    return ports


def net_name(bit, names):
    if bit in ("0", "1"):
        raise ValueError(f"constant {bit} on a cell pin; map constants to tie cells first")
    return names[bit]


def port_bits(module):
    """Map each bit id to a SPICE node name, ports first."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for index, bit in enumerate(bits):
            names[bit] = f"{name}{index + offset}" if len(bits) > 1 or offset else name
    taken = set(names.values())
    for name, net in module["netnames"].items():
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if bit in names or bit in ("0", "1", "x"):
                continue
            plain = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
            if plain[0].isdigit():
                plain = "n" + plain
            candidate = f"{plain}{index + offset}" if len(bits) > 1 else plain
            while candidate in taken:
                candidate += "_"
            taken.add(candidate)
            names[bit] = candidate
    return names


def read_spef(path):
    """Total wire capacitance (F) of each net, by its unescaped name."""
    scales = {"F": 1.0, "PF": 1e-12, "FF": 1e-15}
    names = {}
    capacitance = {}
    scale = None
    in_map = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                in_map = False
                continue
            if fields[0] == "*C_UNIT" and len(fields) == 3:
                if fields[2].upper() not in scales:
                    raise ValueError(f"{path}: unknown capacitance unit {fields[2]}")
                scale = float(fields[1]) * scales[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                in_map = True
            elif in_map and len(fields) == 2 and fields[0].startswith("*"):
                names[fields[0]] = re.sub(r"\\(.)", r"\1", fields[1])
            elif fields[0] == "*D_NET":
                if len(fields) != 3 or scale is None:
                    raise ValueError(f"{path}: garbled line '{line.strip()}'")
                name = names.get(fields[1], fields[1])
                capacitance[re.sub(r"\\(.)", r"\1", name)] = float(fields[2]) * scale
    if not capacitance:
        raise ValueError(f"{path}: no *D_NET found")
    return capacitance


def net_keys(module, names):
    """Map each net name as a SPEF writes it to its SPICE node."""
    keys = {}
    for name, net in list(module["ports"].items()) + list(module["netnames"].items()):
        bits = net["bits"]
        offset = net.get("offset", 0)
        plain = name.lstrip("\\")
        for index, bit in enumerate(bits):
            if bit in ("0", "1", "x"):
                continue
            keys[f"{plain}[{index + offset}]" if len(bits) > 1 or offset else plain] = names[bit]
    return keys


def convert(netlist, cell_ports, top, power="dvdd", ground="gnd", ports=None, wires=None):
    module = netlist["modules"][top]
    names = port_bits(module)
    order = list(module["ports"])
    if ports:
        if sorted(ports) != sorted(order):
            raise ValueError(f"port order {' '.join(ports)} does not list the ports "
                             f"{' '.join(order)}")
        order = ports
    header = []
    for name in order:
        port = module["ports"][name]
        bits = port["bits"]
        offset = port.get("offset", 0)
        order = range(len(bits) - 1, -1, -1)
        header += [names[bits[index]] for index in order]
    lines = [f".subckt {top} " + " ".join(header + [power, ground])]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {kind} has no SPICE subcircuit")
        nodes = []
        for pin in cell_ports[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                (bit,) = cell["connections"][pin]
                nodes.append(net_name(bit, names))
            else:
                raise ValueError(f"pin {pin} of {instance} ({kind}) is not connected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_")
        lines.append(f"X{label} " + " ".join(nodes) + f" {kind}")
    if wires:
        keys = net_keys(module, names)
        lines.append("* wire capacitance of each routed net, lumped")
        for number, (name, value) in enumerate(sorted(wires.items())):
            if name not in keys:
                raise ValueError(f"SPEF net {name} is not in the netlist")
            lines.append(f"Cwire{number} {keys[name]} {ground} {value:.4g}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--include", help="cell library to .include ahead of the subcircuit")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit")
    parser.add_argument("--spef", help="routed parasitics, added as lumped net capacitance")
    args = parser.parse_args(argv)

    try:
        with open(args.json_netlist) as handle:
            netlist = json.load(handle)
        wires = read_spef(args.spef) if args.spef else None
        text = convert(netlist, read_cell_ports(args.cell_spice), args.top,
                       ports=args.ports, wires=wires)
    except (OSError, ValueError, KeyError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("* Generated by tools/gates_to_spice.py from the Yosys netlist; do not edit\n")
        if args.include:
            handle.write(f".include {args.include}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

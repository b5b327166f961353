#!/usr/bin/env python3
# ============================================================================
# thermometer_load.py  worst thermometer line load from the gate netlist
# ============================================================================
"""Write the load of the most heavily loaded thermometer input as SPICE.

The input of the port with the largest total pin capacitance is chosen. Each
cell on it is placed as a kit standard cell with that pin on the driven node
and its other inputs tied so that the cell's output follows the pin, and the
line's wire is added as one capacitor.
"""

import argparse
import itertools
import re
import sys


class LoadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
DECLARATION = re.compile(r"(input|output|inout|wire)\b(\s*\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\])?\s*(.+)$", re.S)
INSTANCE = re.compile(r"(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(r"(\\\S+|[A-Za-z_][\w$]*)(\s*\[\s*\d+\s*\])?$")


def net_key(text):
    """'therm [ 5 ]' and '\\therm[5] ' both give 'therm[5]'."""
    match = NET.fullmatch(text.strip())
    if not match:
        raise LoadError(f"unsupported net expression '{text.strip()}'")
    name = match.group(1).lstrip("\\")
    index = re.sub(r"\s", "", match.group(2) or "")
    return name + index


def read_netlist(path, top=None):
    """Ports and cell instances of one module: (inputs, cells), where cells
    holds (cell type, instance, {pin: net})."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from error
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = re.findall(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise LoadError(f"{path}: no module found")
    if top is None:
        if len(modules) > 1:
            raise LoadError(f"{path}: {len(modules)} modules, name the top one")
        body = modules[0][2]
    else:
        found = [module for module in modules if module[0].lstrip("\\") == top]
        if not found:
            raise LoadError(f"{path}: no module {top}")
        body = found[0][2]

    inputs = set()
    cells = []
    aliases = {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, _, high, low, names = declaration.groups()
            if kind != "input":
                continue
            for name in names.split(","):
                name = name.strip().lstrip("\\")
                if not re.fullmatch(r"[^\s\[\]]+", name):
                    raise LoadError(f"{path}: cannot read declaration '{statement}'")
                if high is None:
                    inputs.add(name)
                else:
                    step = 1 if int(low) >= int(high) else -1
                    inputs.update(f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step))
            continue
        if statement.startswith("assign "):
            match = re.fullmatch(r"assign (.+?) = (.+)", statement)
            if not match:
                raise LoadError(f"{path}: cannot read '{statement}'")
            aliases[net_key(match.group(1))] = net_key(match.group(2))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise LoadError(f"{path}: cannot read '{statement[:60]}'")
        kind, name, pins = instance.groups()
        connections = {pin: net.strip() for pin, net in PIN.findall(pins)}
        if PIN.sub("", pins).replace(",", "").strip():
            raise LoadError(f"{path}: cannot read the pins of {name}")
        cells.append((kind.lstrip("\\"), name.lstrip("\\"), {
            pin: net_key(net) for pin, net in connections.items() if net}))

    # a net assigned from an input carries that input's load too
    for cell in cells:
        for pin, net in cell[2].items():
            seen = set()
            while net in aliases and net not in seen:
                seen.add(net)
                net = aliases[net]
            cell[2][pin] = net
    return inputs, cells


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def liberty_groups(text, keyword):
    """(name, body) of each top-level group 'keyword (name) { ... }' in text."""
    groups = []
    for match in re.finditer(r"\b%s\s*\(\s*\"?([^\")]+?)\"?\s*\)\s*\{" % keyword, text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
            index += 1
        if depth:
            raise LoadError(f"unbalanced braces in {keyword} {match.group(1)}")
        groups.append((match.group(1), text[match.end():index - 1]))
    return groups


def read_liberty(path):
    """{cell: {pin: (direction, capacitance, function)}}"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from error
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not unit:
        raise LoadError(f"{path}: no capacitive_load_unit")
    scale = float(unit.group(1)) * {"ff": 1.0, "pf": 1e3}.get(unit.group(2).lower(), 0.0)
    if not scale:
        raise LoadError(f"{path}: unknown capacitance unit {unit.group(2)}")

    cells = {}
    for cell, body in liberty_groups(text, "cell"):
        pins = {}
        # pins sit one level down; nested groups (timing) are skipped by name
        for pin, pin_body in liberty_groups(body, "pin"):
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", pin_body)
            capacitance = re.search(r"(?<![_\w])capacitance\s*:\s*([\d.eE+-]+)", pin_body)
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", pin_body)
            pins[pin] = (direction.group(1) if direction else "",
                         float(capacitance.group(1)) * scale if capacitance else None,
                         function.group(1) if function else None)
        cells[cell] = pins
    if not cells:
        raise LoadError(f"{path}: no cells")
    return cells


def evaluate(function, values):
    """Liberty Boolean function with the pins in values (0 or 1)."""
    tokens = re.findall(r"[A-Za-z_][\w]*|[01]|[!'&*|+^()]", function)
    if "".join(tokens) != re.sub(r"\s", "", function):
        raise LoadError(f"cannot read function '{function}'")
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take():
        position[0] += 1
        return tokens[position[0] - 1]

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise LoadError(f"cannot read function '{function}'")
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = values[token]
        else:
            raise LoadError(f"function '{function}' names unknown pin {token}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() not in (None, ")", "|", "+", "^"):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = either()
    if peek() is not None:
        raise LoadError(f"cannot read function '{function}'")
    return value


def sensitising_ties(pins, driven):
    """Values for the other inputs under which an output follows the driven
    pin, or None where no output has a function of it."""
    inputs = [pin for pin, (direction, _, _) in pins.items() if direction == "input"]
    others = [pin for pin in inputs if pin != driven]
    functions = [function for direction, _, function in pins.values()
                 if direction == "output" and function]
    for values in itertools.product((0, 1), repeat=len(others)):
        ties = dict(zip(others, values))
        for function in functions:
            if evaluate(function, {**ties, driven: 0}) != evaluate(function, {**ties, driven: 1}):
                return ties
    return None


# ----------------------------------------------------------------------------
# Worst line
# ----------------------------------------------------------------------------
def fanout(inputs, cells, liberty, port):
    """{input bit: [(cell type, instance, pin, capacitance)]} of the port."""
    bits = sorted((bit for bit in inputs if re.fullmatch(re.escape(port) + r"\[\d+\]", bit)),
                  key=lambda bit: int(bit[len(port) + 1:-1]))
    if port in inputs:
        bits.append(port)
    if not bits:
        raise LoadError(f"no input port {port}")
    loads = {bit: [] for bit in bits}
    for kind, name, connections in cells:
        for pin, net in connections.items():
            if net not in loads:
                continue
            if kind not in liberty or pin not in liberty[kind]:
                raise LoadError(f"{kind} pin {pin} is not in the Liberty file")
            direction, capacitance, _ = liberty[kind][pin]
            if direction != "input" or capacitance is None:
                raise LoadError(f"{kind} pin {pin} on {net} is no input with a capacitance")
            loads[net].append((kind, name, pin, capacitance))
    return loads


def worst_line(loads):
    """The bit with the largest total pin capacitance; the lower bit on a tie."""
    worst = None
    for bit, pins in loads.items():
        total = sum(pin[3] for pin in pins)
        if worst is None or total > worst[1]:
            worst = (bit, total)
    if worst[1] <= 0:
        raise LoadError("no thermometer input drives a cell")
    return worst


def read_cell_ports(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from error
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise LoadError(f"{path}: no .subckt found")
    return ports


def spice_load(pins, liberty, cell_ports, node, power, ground, wire_ff):
    lines = []
    for index, (kind, name, pin, capacitance) in enumerate(pins, 1):
        if kind not in cell_ports:
            raise LoadError(f"cell {kind} has no SPICE subcircuit")
        ties = sensitising_ties(liberty[kind], pin)
        if ties is None:
            # no combinational output: clocks and data idle low, active-low
            # controls held inactive
            ties = {other: int(other.upper().endswith(("_B", "_N")))
                    for other, (direction, _, _) in liberty[kind].items()
                    if direction == "input" and other != pin}
        nodes = []
        for port in cell_ports[kind]:
            if port == pin:
                nodes.append(node)
            elif port in ("VDD", "VPWR"):
                nodes.append(power)
            elif port in ("VSS", "VGND"):
                nodes.append(ground)
            elif port in ties:
                nodes.append(power if ties[port] else ground)
            elif liberty[kind].get(port, ("",))[0] == "output":
                nodes.append(f"{node}_load{index}_{port.lower()}")
            else:
                raise LoadError(f"port {port} of {kind} is neither a pin nor a supply")
        lines.append(f"* {name}, pin {pin}, {capacitance:.2f} fF")
        lines.append(f"X{node}_load{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f"XC{node}_wire {node} {ground} cparasitic c={wire_ff:.3g}f")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog of the logic")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cells", required=True, help="standard cell SPICE library")
    parser.add_argument("--port", default="therm")
    parser.add_argument("--top")
    parser.add_argument("--node", default="t")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="0")
    parser.add_argument("--wire-um", type=float, required=True)
    parser.add_argument("--wire-ff-per-um", type=float, required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        inputs, cells = read_netlist(args.netlist, args.top)
        liberty = read_liberty(args.liberty)
        loads = fanout(inputs, cells, liberty, args.port)
        bit, total = worst_line(loads)
        wire_ff = args.wire_um * args.wire_ff_per_um
        lines = spice_load(loads[bit], liberty, read_cell_ports(args.cells),
                           args.node, args.power, args.ground, wire_ff)
    except LoadError as error:
        print(f"thermometer_load: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("* Generated by tools/thermometer_load.py; do not edit\n")
        handle.write(f"* {bit} of {args.netlist}: {len(loads[bit])} pins, {total:.2f} fF,"
                     f" and {args.wire_um:g} um of wire at {args.wire_ff_per_um:g} fF/um\n")
        handle.write("\n".join(lines) + "\n")
    print(f"thermometer_load: {bit}, {len(loads[bit])} pins, {total:.2f} fF of pins, {wire_ff:.3g} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())

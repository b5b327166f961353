#!/usr/bin/env python3
# ============================================================================
# gate_sim.py  routed logic in Icarus with SDF at both corners
# ============================================================================
"""Gate-level run of the routed logic at the slow and fast corners."""

import argparse
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, read_pairs  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CORNERS = ("slow", "fast")
LATENCY = 2
SETTLE = 4
GUARD_NS = 0.001
LEVELS = 16
BITS = 15
PORTS = ("clk", "rst_n", "therm")


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_launch(sdc_path):
    """Earliest and latest launch time (ns) set in the constraints."""
    values = {}
    try:
        with open(sdc_path) as handle:
            for line in handle:
                match = re.match(r"\s*set\s+(launch_min|launch_max|period)\s+(\S+)\s*$", line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise SimulationError(f"{sdc_path}: {error}") from error
    for name in ("launch_min", "launch_max", "period"):
        if name not in values:
            raise SimulationError(f"{sdc_path}: no 'set {name}' line")
    if not 0 <= values["launch_min"] <= values["launch_max"] < values["period"]:
        raise SimulationError(f"{sdc_path}: launch times out of order")
    return values["launch_min"], values["launch_max"], values["period"]


def read_report(path, names):
    """Named values of a timing report written by timing.tcl."""
    try:
        return read_pairs(path, names)
    except FigureError as error:
        raise SimulationError(str(error)) from error


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def de_bruijn(symbols, order):
    """Cyclic sequence holding every word of the given order once."""
    sequence = []
    word = [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def stimulus(seed):
    """Codes and late-launch masks: every code pair, four launch patterns."""
    codes = de_bruijn(LEVELS, 2)
    codes = codes + codes[:1]
    every = (1 << BITS) - 1
    generator = random.Random(seed)
    words = []
    for pattern in ("early", "late", "alternate", "random"):
        for index, code in enumerate(codes):
            if pattern == "early":
                mask = 0
            elif pattern == "late":
                mask = every
            elif pattern == "alternate":
                mask = every if index % 2 else 0
            else:
                mask = generator.getrandbits(BITS)
            words.append((code, mask))
    return words


def write_stimulus(path, words):
    with open(path, "w") as handle:
        for code, mask in words:
            handle.write(f"{(mask << 4) | code:05x}\n")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def read_samples(path, cycles):
    samples = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 3:
                    raise SimulationError(f"{path}: garbled line '{line.strip()}'")
                edge, first, last = (int(field) for field in fields)
                samples[edge] = (first, last)
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if sorted(samples) != list(range(cycles)):
        raise SimulationError(f"{path}: expected one line for each of {cycles} edges")
    return samples


def wrong_codes(words, samples, latency=LATENCY, settle=SETTLE):
    """Reads at either end of the window that differ from the code sent."""
    wrong = 0
    for edge in range(settle + latency, len(words)):
        expected = words[edge - latency][0]
        first, last = samples[edge]
        wrong += (first != expected) + (last != expected)
    return wrong


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def unconditional_paths(text):
    """Cell models with every specify path made unconditional.

    Icarus drops an ifnone path that is edge-sensitive, as every such path
    in the kit is, and then honours the conditional ones alone. An input
    whose conditions are all false (a22oi's A2 with B1 low) would switch
    its output with no delay. Each path is kept once without its
    condition, so that it takes the SDF's plain IOPATH for that pin pair.
    That arc holds the slowest of the conditions (0.117 against 0.085 ns
    on an o21ai's B1 at the slow corner), so a short path runs here up to
    that spread slower than at its fastest, and hold rests on the STA.
    """
    condition = re.compile(r"^\s*(if\s*\(.*\)|ifnone)\s*$")
    lines = []
    block = None
    removed = 0
    for line in text.splitlines(keepends=True):
        stripped = line.strip()
        if stripped == "specify":
            block = set()
        elif stripped == "endspecify":
            block = None
        elif block is not None:
            if condition.match(line):
                removed += 1
                continue
            if stripped.startswith("("):
                if stripped in block:
                    continue
                block.add(stripped)
        lines.append(line)
    return "".join(lines), removed


def cell_models(folder):
    """Run-time copies of the kit's cell models at a 1 ps precision."""
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                          "sg13g2_stdcell", "verilog")
    copies = []
    conditions = 0
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        path = os.path.join(source, name)
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: cell models not found")
        with open(path) as handle:
            text = handle.read()
        # The models' 10 ps precision would round every SDF delay.
        text = re.sub(r"`timescale\s+1ns\s*/\s*10ps", "`timescale 1ns/1ps", text)
        text, removed = unconditional_paths(text)
        conditions += removed
        copy = os.path.join(folder, name)
        with open(copy, "w") as handle:
            handle.write(text)
        copies.append(copy)
    if conditions == 0:
        raise SimulationError(f"{source}: no conditional specify path found")
    return copies


def port_wires(netlist, sdf, ports):
    """Netlist and SDF with the wires from the block's own ports made cells.

    Icarus cannot annotate an interconnect that starts at a port of the
    annotated module, so each such wire gets a cell of its own (port_wire
    in gate_tb.sv) whose IOPATH carries the wire's delay.
    """
    pattern = re.compile(r"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\.([A-Za-z0-9_]+)\s+(.*)\)\s*$")
    kept = []
    cells = []
    wires = []
    declarations = []
    for line in sdf.splitlines():
        match = pattern.match(line)
        if not (match and re.sub(r"\[\d+\]$", "", match.group(1)) in ports):
            kept.append(line)
            continue
        port, instance, pin, values = match.groups()
        name = f"port_wire_{len(cells)}"
        connection = re.compile(r"(\b" + re.escape(instance) + r"\s*\([^;]*?\.)" + pin
                                + r"\(" + re.escape(port) + r"\)")
        netlist, count = connection.subn(lambda found: f"{found.group(1)}{pin}({name})", netlist)
        if count != 1:
            raise SimulationError(f"netlist: pin {instance}.{pin} on {port} not found once")
        wires.append(f" wire {name};\n")
        declarations.append(f" port_wire {name}_cell (.A({port}), .X({name}));\n")
        cells.append(f' (CELL\n  (CELLTYPE "port_wire")\n  (INSTANCE {name}_cell)\n'
                     f'  (DELAY\n   (ABSOLUTE\n    (IOPATH A X {values})\n   )\n  )\n )')
    if not cells:
        raise SimulationError("SDF: no interconnect from a port found")
    if netlist.count("endmodule") != 1 or kept[-1].strip() != ")":
        raise SimulationError("netlist or SDF: unexpected end")
    first_wire = netlist.find("\n wire ")
    if first_wire < 0:
        raise SimulationError("netlist: no wire declaration found")
    netlist = netlist[:first_wire + 1] + "".join(wires) + netlist[first_wire + 1:]
    netlist = netlist.replace("endmodule", "".join(declarations) + "endmodule")
    sdf = "\n".join(kept[:-1] + cells + [")"]) + "\n"
    # Icarus reads neither the header's operating triples nor conditional
    # paths, so both go. The plain IOPATH that every conditional arc must
    # also have then times the pin pair, as in unconditional_paths.
    sdf = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\n", "", sdf, flags=re.MULTILINE)
    sdf = plain_arcs(sdf)
    return netlist, sdf


def plain_arcs(sdf):
    """SDF without its conditional arcs, each checked for a plain one."""
    conditional = re.compile(r"^\s*\(COND [^\n]*\n\s*\(IOPATH ([^\n]*)\)\)\n", re.MULTILINE)
    plain = re.compile(r"^\s*\(IOPATH (\S+) (\S+) ", re.MULTILINE)
    cells = re.split(r"(?=^\s*\(CELL\b)", sdf, flags=re.MULTILINE)
    kept = []
    for cell in cells:
        pairs = [tuple(arc.split()[:2]) for arc in conditional.findall(cell)]
        cell = conditional.sub("", cell)
        missing = set(pairs) - set(plain.findall(cell))
        if missing:
            instance = re.search(r"\(INSTANCE\s+([^)]*)\)", cell)
            where = instance.group(1) if instance else "?"
            raise SimulationError(f"SDF: {where} has a conditional arc "
                                  f"{' '.join(sorted(missing)[0])} with no plain IOPATH")
        kept.append(cell)
    sdf = "".join(kept)
    if "(COND" in sdf:
        raise SimulationError("SDF: a conditional path was left")
    return sdf


def unplaced_loads(netlist, sdf):
    """SDF without the interconnects to cells that the netlist leaves out.

    The routed netlist omits cells without logic, such as the antenna
    diodes that load the unread capture outputs, while the SDF still times
    the wires to them. A missing cell that the SDF times as well is an
    error.
    """
    instances = set(re.findall(r"^\s*\S+\s+(\S+)\s*\(", netlist, flags=re.MULTILINE))
    timed = set(re.findall(r"\(INSTANCE\s+([^)\s]+)\s*\)", sdf))
    pattern = re.compile(r"^\s*\(INTERCONNECT\s+\S+\s+(\S+)\.[A-Za-z0-9_]+\s.*\)\s*$")
    kept = []
    for line in sdf.splitlines(keepends=True):
        match = pattern.match(line)
        if match and match.group(1) not in instances:
            if match.group(1) in timed:
                raise SimulationError(f"SDF: {match.group(1)} is timed but not in the netlist")
            continue
        kept.append(line)
    return "".join(kept)


def plain_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def plain_netlist(text):
    """Netlist with escaped identifiers made plain, as plain_sdf makes them."""
    return re.sub(r"\\(\S+)(?=\s)", lambda match: plain_name(match.group(1)), text)


def plain_sdf(text):
    """SDF with escaped names made plain; Icarus splits them at the dots."""
    escaped = re.compile(r"(?:[A-Za-z0-9_]|\\.)*\\.(?:[A-Za-z0-9_]|\\.)*")
    return escaped.sub(lambda match: plain_name(re.sub(r"\\(.)", r"\1", match.group(0))), text)


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, netlist, sdc, seed):
    """Wrong codes at each corner; writes its files under folder."""
    launch_early, launch_late, period = read_launch(sdc)
    sim = os.path.join(folder, "sdf_sim")
    os.makedirs(sim, exist_ok=True)
    words = stimulus(seed)
    library = []
    for model in cell_models(sim):
        library += ["-l", model]
    stimulus_path = os.path.join(sim, "stimulus.hex")
    write_stimulus(stimulus_path, words)

    try:
        with open(netlist) as handle:
            routed = handle.read()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error}") from error

    results = {}
    for corner in CORNERS:
        window = read_report(os.path.join(folder, f"timing_{corner}.txt"),
                             ("code_earliest_ns", "code_latest_ns"))
        first = window["code_latest_ns"] + GUARD_NS
        last = period + window["code_earliest_ns"] - GUARD_NS
        if last <= first:
            raise SimulationError(f"{corner}: the code window is empty "
                                  f"({first:.4f} to {last:.4f} ns after the edge)")
        source = os.path.join(folder, f"adc_logic_{corner}.sdf")
        try:
            with open(source) as handle:
                netlist_text = plain_netlist(routed)
                sdf_text = unplaced_loads(netlist_text, plain_sdf(handle.read()))
                text, sdf_text = port_wires(netlist_text, sdf_text, PORTS)
        except OSError as error:
            raise SimulationError(f"{source}: {error}") from error
        sdf = os.path.join(sim, f"adc_logic_{corner}.sdf")
        with open(sdf, "w") as handle:
            handle.write(sdf_text)
        wired = os.path.join(sim, f"adc_logic_{corner}.v")
        with open(wired, "w") as handle:
            handle.write(text)
        image = os.path.join(sim, f"gate_tb_{corner}.vvp")
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", image,
             os.path.join(HERE, "gate_tb.sv"), wired] + library,
            os.path.join(sim, f"compile_{corner}.log"))

        samples_path = os.path.join(sim, f"samples_{corner}.txt")
        if os.path.exists(samples_path):
            os.remove(samples_path)
        log = run(["vvp", "-n", image, f"+sdf={sdf}", f"+stimulus={stimulus_path}",
                   f"+output={samples_path}", f"+cycles={len(words)}",
                   f"+period={period * 1000:.4f}", f"+early={launch_early * 1000:.4f}",
                   f"+late={launch_late * 1000:.4f}", f"+first={first * 1000:.4f}",
                   f"+last={last * 1000:.4f}"], os.path.join(sim, f"run_{corner}.log"))
        if re.search(r"\b(ERROR|FATAL)\b", log) or "SDF ERROR" in log:
            raise SimulationError(f"{corner}: the run reported an error, see run_{corner}.log")
        wrong = wrong_codes(words, read_samples(samples_path, len(words)))
        results[corner] = wrong
        with open(os.path.join(folder, f"sdf_{corner}.txt"), "w") as handle:
            handle.write(f"wrong_codes {wrong}\n")
            handle.write(f"reads {2 * (len(words) - SETTLE - LATENCY)}\n")
            handle.write(f"window_first_ns {first:.4f}\n")
            handle.write(f"window_last_ns {last:.4f}\n")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="flow output folder")
    parser.add_argument("--netlist", help="routed netlist (default: FOLDER/adc_logic.v)")
    parser.add_argument("--sdc", default=os.path.join(ROOT, "rtl", "adc_logic.sdc"))
    parser.add_argument("--seed", type=int, default=5)
    args = parser.parse_args(argv)
    netlist = args.netlist or os.path.join(args.folder, "adc_logic.v")
    try:
        results = simulate(args.folder, netlist, args.sdc, args.seed)
    except SimulationError as error:
        print(f"gate_sim: {error}", file=sys.stderr)
        return 1
    for corner, wrong in results.items():
        print(f"gate_sim: {wrong} wrong codes at {corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

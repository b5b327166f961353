#!/usr/bin/env python3
# ============================================================================
# datasheet.py  generates the datasheet's tables and curves
# ============================================================================
"""Tables and PNG curves of doc/datasheet.rst from one signoff run of adc.toml."""

import argparse
import csv
import math
import os
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
from records import RecordError  # noqa: E402
from waves import read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]

# Where each bench's figure comes from. The slice is extracted wherever a
# bench holds one; the converter bench holds the bias and converters only.
SOURCE = {
    "ramp": "extracted slice", "sine": "extracted slice", "power": "extracted slice",
    "power_blocks": "extracted slice",
    "thresholds": "extracted slice", "stress": "extracted slice", "th": "extracted slice",
    "overdrive": "extracted slice", "offset": "extracted slice", "bias_loop": "extracted slice",
    "startup": "extracted slice", "converter": "schematic", "model": "model",
    "logic_bench": "model and RTL", "logic_reset": "RTL and gates", "flow": "routed gates",
}

# Power by block against the lines of the specification's budget, from the
# operating point of the power_blocks bench and, for the logic, the clocked
# power bench
BUDGET = [
    ("Comparator slices (15), with their converters' vcc side", ["slices_vcc_mw"], 30.0),
    ("Track-and-hold, clock buffer and logic clock converter",
     ["track_hold_mw", "clock_buffer_mw", "clock_converter_dvdd_mw"], 10.0),
    ("Ladder strings, replica bias and the data converters' dvdd side",
     ["ladder_mw", "bias_mw", "data_converters_dvdd_mw"], 4.0),
    ("Logic, clocked", ["logic_mw"], 1.0),
]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    with open(path) as handle:
        return handle.read()


def printed_figures(path):
    """name = value lines of a run log, each name's last value."""
    figures = {}
    for line in read_text(path).splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return figures


def read_values(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file not found")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value"):
            if field not in (reader.fieldnames or []):
                raise RecordError(f"{path}: no column {field}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: row {line['row']} has value {line['value']!r}")
            rows.append((line["row"], line["where"], value))
    if not rows:
        raise RecordError(f"{path}: no values")
    return rows


def read_rows(*paths):
    """[[spec]] rows of the configuration and its limits, in file order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise RecordError(f"'{where}' names no corner of {CORNERS}")


def worst_by_corner(values, row):
    """Worst value of a row at each corner, by the direction of its limit."""
    by_corner = {}
    for name, where, value in values:
        if name != row["name"]:
            continue
        by_corner.setdefault(corner_of(where), []).append(value)
    worst = {}
    for corner, numbers in by_corner.items():
        if "max" in row and "min" in row:
            lower, upper = row["min"], row["max"]
            worst[corner] = min(numbers, key=lambda value: min(value - lower, upper - value))
        elif "max" in row:
            worst[corner] = max(numbers)
        else:
            worst[corner] = min(numbers)
    return worst


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def rst_table(lines, header, rows):
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    for index, cells in enumerate([header] + rows):
        for position, cell in enumerate(cells):
            lines.append(("   * - " if position == 0 else "     - ") + str(cell))
    lines.append("")


def number(value):
    if value is None:
        return "no row"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.1f}" if value != int(value) else f"{int(value)}"
    return f"{value:.4g}"


def rows_table(values, rows, benches):
    table = []
    for row in rows:
        if row.get("stretch"):
            continue
        bench = row["figure"].split(".")[0]
        worst = worst_by_corner(values, row)
        if not worst:
            raise RecordError(f"row {row['name']} has no value in the run")
        cells = [row["name"], row["about"], limit_text(row)]
        cells += [number(worst.get(corner)) for corner in CORNERS]
        cells.append(SOURCE.get(bench, "schematic") if bench in benches else "not a bench")
        table.append(cells)
    return table


def power_table(blocks, clocked):
    """Budget lines from the operating point, the logic from the clocked run."""
    figures = dict(blocks)
    if "logic_mw" not in clocked:
        raise RecordError("power bench printed no logic_mw")
    figures["logic_mw"] = clocked["logic_mw"]
    table = []
    total = 0.0
    for label, names, budget in BUDGET:
        missing = [name for name in names if name not in figures]
        if missing:
            raise RecordError(f"power benches printed no {', '.join(missing)}")
        value = sum(figures[name] for name in names)
        total += value
        table.append([label, f"{value:.2f}", f"{budget:g}"])
    table.append(["Sum of the lines", f"{total:.2f}", f"{sum(line[2] for line in BUDGET):g}"])
    if "total_mw" not in clocked or "total_mw" not in blocks:
        raise RecordError("a power bench printed no total_mw")
    if abs(total - blocks["total_mw"] - clocked["logic_mw"]) > 0.01 * total:
        raise RecordError(f"blocks add up to {total:.2f} mW against {blocks['total_mw']:.2f} mW "
                          "at the operating point and the logic")
    table.append(["Both rails, clocked at 1.5 GS/s (power row)", f"{clocked['total_mw']:.2f}", "90"])
    return table


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
def read_thresholds(path):
    levels = []
    for line in read_text(path).splitlines()[1:]:
        fields = line.split()
        if len(fields) < 2:
            raise RecordError(f"{path}: garbled line {line!r}")
        levels.append(float(fields[1]))
    if len(levels) != 15:
        raise RecordError(f"{path}: {len(levels)} thresholds, expected 15")
    return numpy.array(levels)


def linearity(levels):
    """Endpoint DNL of the 14 inner codes and INL of the 15 thresholds, in LSB."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = numpy.diff(levels) / lsb - 1
    inl = (levels - (levels[0] + lsb * numpy.arange(len(levels)))) / lsb
    return lsb, dnl, inl


def read_codes(path, column):
    lines = read_text(path).splitlines()
    header = lines[0].split()
    if column not in header:
        raise RecordError(f"{path}: no column {column}")
    index = header.index(column)
    return numpy.array([float(line.split()[index]) for line in lines[1:] if line.strip()])


def spectrum_dbfs(codes):
    """Power spectrum in dB against a full-scale sine of the 4-bit code."""
    signal = codes - numpy.mean(codes)
    amplitude = numpy.abs(numpy.fft.rfft(signal)) * 2 / len(signal)
    return 20 * numpy.log10(numpy.maximum(amplitude, 1e-9) / 8.0)


def transfer_plot(pyplot, levels, path):
    lsb, dnl, inl = linearity(levels)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5.5), gridspec_kw={"height_ratios": [3, 2]})
    edges = numpy.concatenate([[levels[0] - lsb], levels, [levels[-1] + lsb]])
    codes = numpy.arange(16)
    upper.step(edges[:-1], codes, where="post", color="tab:blue", label="transistor thresholds")
    ideal = levels[0] + lsb * numpy.arange(15)
    upper.step(numpy.concatenate([[ideal[0] - lsb], ideal]), codes, where="post",
               color="0.6", linestyle="--", label="straight line")
    upper.set_xlabel("differential input at the comparators (mV)")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    upper.grid(alpha=0.3)
    lower.bar(numpy.arange(1, 15), dnl, width=0.4, label="DNL, codes 1 to 14")
    lower.plot(numpy.arange(1, 16), inl, "o-", color="tab:red", label="INL, thresholds 1 to 15")
    lower.axhline(0.5, color="0.5", linewidth=0.8)
    lower.axhline(-0.5, color="0.5", linewidth=0.8)
    lower.set_xlabel("code or threshold")
    lower.set_ylabel("LSB")
    lower.legend(loc="lower right", fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def spectrum_plot(pyplot, model_codes, model_bin, transistor_codes, transistor_bin, fclk, path):
    figure, axes = pyplot.subplots(2, 1, figsize=(6, 5.5))
    for ax, codes, signal_bin, label in ((axes[0], model_codes, model_bin, "model, 4096 samples"),
                                         (axes[1], transistor_codes, transistor_bin,
                                          "transistors, 128 samples")):
        power = spectrum_dbfs(codes)
        frequency = numpy.arange(len(power)) * fclk / len(codes) / 1e6
        ax.plot(frequency[1:], power[1:], linewidth=0.8)
        ax.plot(frequency[signal_bin], power[signal_bin], "o", color="tab:red")
        ax.set_ylim(-90, 5)
        ax.set_ylabel("dBFS")
        ax.set_title(label, fontsize=9)
        ax.grid(alpha=0.3)
    axes[1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def overdrive_plot(pyplot, vectors, path):
    time = vectors["time"] * 1e9
    figure, axes = pyplot.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(time, vectors["v(ckcp15)"] - vectors["v(ckcn15)"], linewidth=0.8)
    axes[0].set_ylabel("clock (V)")
    axes[1].plot(time, vectors["v(xdut.xms_mp)"] - vectors["v(xdut.xms_mn)"], linewidth=0.8, label="master")
    axes[1].plot(time, vectors["v(xdut.sp)"] - vectors["v(xdut.sn)"], linewidth=0.8, label="slave")
    axes[1].set_ylabel("latch (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, vectors["v(t)"], linewidth=0.8, label="t")
    axes[2].plot(time, vectors["v(ckl)"], linewidth=0.8, label="ckl")
    axes[2].set_ylabel("CMOS (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right", fontsize=8)
    for ax in axes:
        ax.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff output folder of adc.toml, e.g. build/signoff/adc")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    parser.add_argument("--tables", default=os.path.join(ROOT, "doc"),
                        help="folder for datasheet_rows.rst and datasheet_power.rst")
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc", "figures"))
    args = parser.parse_args(argv)

    spec = os.path.join(args.run, "spec")
    try:
        values = read_values(os.path.join(spec, "values.csv"))
        rows = read_rows(os.path.join(ROOT, "signoff", "adc.limits.toml"),
                         os.path.join(ROOT, "signoff", "adc.toml"))
        benches = set(os.listdir(spec))
        power_rows = power_table(printed_figures(os.path.join(spec, "power_blocks", "tt", "run.log")),
                                 printed_figures(os.path.join(spec, "power", "tt", "run.log")))
        row_table = rows_table(values, rows, benches)
        levels = read_thresholds(os.path.join(spec, "thresholds", "tt_sample_1", "thresholds.txt"))
        model_codes = read_codes(os.path.join(spec, "model", "tt", "sine.txt"), "code")
        transistor_codes = read_codes(os.path.join(spec, "sine", "tt", "codes.txt"), "value")
        overdrive = read_raw(os.path.join(spec, "overdrive", "tt_fclk_1500000000.0_temp_-20", "overdrive.raw"))
    except (RecordError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    header = f".. Generated by tools/datasheet.py from {args.name}; do not edit."
    rows_lines = [header, ""]
    rst_table(rows_lines, ["Row", "Figure", "Limit", "tt", "slow_cold", "fast_hot", "From"], row_table)
    power_lines = [header, ""]
    rst_table(power_lines, ["Budget line", "Power (mW)", "Budget (mW)"], power_rows)
    os.makedirs(args.tables, exist_ok=True)
    for name, lines in (("datasheet_rows.rst", rows_lines), ("datasheet_power.rst", power_lines)):
        with open(os.path.join(args.tables, name), "w") as handle:
            handle.write("\n".join(lines))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(args.figures, exist_ok=True)
    transfer_plot(pyplot, levels, os.path.join(args.figures, "transfer.png"))
    spectrum_plot(pyplot, model_codes, 1913, transistor_codes, 59, 1.5e9,
                  os.path.join(args.figures, "spectrum.png"))
    overdrive_plot(pyplot, overdrive, os.path.join(args.figures, "overdrive.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

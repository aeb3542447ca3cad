# Datasheet plots of the calibration, the fine trim and the residual sweep

import argparse
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CAL_COLUMNS = "time out phr phx stb test sck rstn done in vcm".split()
DNL_HEADER = "code fine_ff dnl_lsb inl_lsb".split()
DNL_CODES = 1024
SWEEP_FIELDS = "mismatch_pf trip_mv residual_ff cycles sat".split()
SWEEP_OUTSIDE = "# outside the range"
RESIDUAL_LIMIT_FF = 1.0
LOGIC_HIGH_V = 1.2

FIGURE_SIZE = (6.0, 3.5)
DPI = 100


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"plots: {message}\n")
        sys.exit(2)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not an integer")


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror or error})")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    if not text.strip():
        raise InputError(f"{path}: empty")
    return text.splitlines()


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FILE")
    return corner, path


def check_corners(option, pairs):
    corners = [corner for corner, _ in pairs]
    for corner in corners:
        if corners.count(corner) > 1:
            raise InputError(f"{option}: corner '{corner}' given twice")


# Input readers

def read_cal(path):
    lines = read_lines(path)
    rows = [(line_number, line) for line_number, line in enumerate(lines, 1) if line.strip()]
    _, header = rows[0]
    names = header.split()
    if names != CAL_COLUMNS:
        raise InputError(f"{path}:{rows[0][0]}: columns are '{' '.join(names)}', expected '{' '.join(CAL_COLUMNS)}'")

    columns = {name: [] for name in names}
    for line_number, line in rows[1:]:
        fields = line.split()
        where = f"{path}:{line_number}"
        if len(fields) != len(names):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(number(field, where))

    if len(columns["time"]) < 2:
        raise InputError(f"{path}: no transient rows")
    time = columns["time"]
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise InputError(f"{path}: time runs backwards after {time[index - 1]:.6g} s")
    return columns


def read_dnl(path):
    lines = read_lines(path)
    rows = [(line_number, line) for line_number, line in enumerate(lines, 1) if line.strip()]
    header_line, header = rows[0]
    if header.split() != DNL_HEADER:
        raise InputError(f"{path}:{header_line}: header is '{header.strip()}', expected '{' '.join(DNL_HEADER)}'")

    table = {name: [] for name in DNL_HEADER}
    for line_number, line in rows[1:]:
        fields = line.split()
        where = f"{path}:{line_number}"
        if len(fields) != len(DNL_HEADER):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(DNL_HEADER)}")
        code = integer(fields[0], where)
        if code != len(table["code"]):
            raise InputError(f"{where}: code {code}, expected {len(table['code'])}")
        table["code"].append(code)
        for name, field in zip(DNL_HEADER[1:], fields[1:]):
            table[name].append(number(field, where))

    if len(table["code"]) != DNL_CODES:
        raise InputError(f"{path}: {len(table['code'])} codes, expected {DNL_CODES}")
    return table


def read_sweep(path):
    lines = read_lines(path)
    start = 0
    while start < len(lines) and lines[start].startswith("#") and lines[start].lstrip("#").split() != SWEEP_FIELDS:
        start += 1
    header = lines[start].lstrip("#").split() if start < len(lines) else []
    if header != SWEEP_FIELDS:
        raise InputError(f"{path}:{start + 1}: columns are '{' '.join(header)}', expected '{' '.join(SWEEP_FIELDS)}'")

    points = {"mismatch_pf": [], "residual_ff": []}
    outside = False
    for line_number, line in enumerate(lines[start + 1:], start + 2):
        if line.strip() == SWEEP_OUTSIDE:
            outside = True
            continue
        fields = line.split()
        where = f"{path}:{line_number}"
        if len(fields) != len(SWEEP_FIELDS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(SWEEP_FIELDS)}")
        record = dict(zip(SWEEP_FIELDS, fields))
        for name in ("cycles", "sat"):
            integer(record[name], where)
        values = {name: number(record[name], where) for name in ("mismatch_pf", "trip_mv", "residual_ff")}
        if not outside:
            points["mismatch_pf"].append(values["mismatch_pf"])
            points["residual_ff"].append(values["residual_ff"])

    if not points["mismatch_pf"]:
        raise InputError(f"{path}: no values in range")
    if not outside:
        raise InputError(f"{path}: no '{SWEEP_OUTSIDE}' line, the table is cut short")
    return points


# Figures

def save(figure, out_dir, name):
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / name
    partial = out_dir / f".{name}.partial"
    figure.savefig(partial, dpi=DPI, format="png")
    plt.close(figure)
    os.replace(partial, target)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


def plot_cal(columns, out_dir):
    time_us = [t * 1e6 for t in columns["time"]]
    figure, (top, bottom) = plt.subplots(
        2, 1, sharex=True, figsize=FIGURE_SIZE, gridspec_kw={"height_ratios": [3, 1]}, layout="constrained")

    top.plot(time_us, columns["out"], color="tab:blue", linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.set_ylim(-0.1, LOGIC_HIGH_V * 1.1)
    top.grid(True, linewidth=0.3)

    # Logic traces stacked as 0..1 levels, so both stay legible in a short panel
    bottom.plot(time_us, [v / LOGIC_HIGH_V for v in columns["rstn"]], color="tab:gray", linewidth=1.0)
    bottom.plot(time_us, [1.5 + v / LOGIC_HIGH_V for v in columns["done"]], color="tab:red", linewidth=1.0)
    bottom.set_yticks([0.5, 2.0], ["RSTN", "DONE"])
    bottom.set_ylim(-0.3, 2.8)
    bottom.tick_params(axis="y", length=0)
    bottom.set_xlabel("Time (µs)")
    bottom.set_xlim(time_us[0], time_us[-1])
    bottom.grid(True, axis="x", linewidth=0.3)

    for name, color in (("rstn", "tab:gray"), ("done", "tab:red")):
        edge = first_rise(time_us, columns[name])
        if edge is not None:
            top.axvline(edge, color=color, linestyle="--", linewidth=0.8)
            top.annotate(name.upper(), (edge, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -10),
                         textcoords="offset points", color=color, fontsize="small")

    save(figure, out_dir, "cal_out.png")


def first_rise(time_us, trace):
    threshold = LOGIC_HIGH_V / 2
    for index in range(1, len(trace)):
        if trace[index - 1] < threshold <= trace[index]:
            return time_us[index]
    return None


def plot_dnl(tables, out_dir):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, layout="constrained")
    for corner, table in tables:
        top.plot(table["code"], table["dnl_lsb"], linewidth=0.7, label=corner)
        bottom.plot(table["code"], table["inl_lsb"], linewidth=0.7)

    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Fine code")
    bottom.set_xlim(0, DNL_CODES - 1)
    bottom.set_xticks([0, 256, 512, 768, DNL_CODES - 1])
    for axes in (top, bottom):
        low, high = axes.get_ylim()
        if high - low < 0.1:
            middle = (high + low) / 2
            axes.set_ylim(middle - 0.05, middle + 0.05)
        axes.grid(True, linewidth=0.3)
    if len(tables) > 1:
        figure.legend(loc="outside upper center", fontsize="small", ncol=len(tables), frameon=False)

    save(figure, out_dir, "fine_dnl.png")


def plot_sweep(sweeps, out_dir):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    markers = "osD^v<>"
    for index, (corner, points) in enumerate(sweeps):
        size = 3 if len(points["mismatch_pf"]) <= 500 else 1.5
        axes.plot(points["mismatch_pf"], points["residual_ff"], linestyle="none", marker=markers[index % len(markers)],
                  markersize=size, markerfacecolor="none", markeredgewidth=0.6, label=corner)

    for limit in (-RESIDUAL_LIMIT_FF, RESIDUAL_LIMIT_FF):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8,
                     label=f"±{RESIDUAL_LIMIT_FF:g} fF limit" if limit > 0 else None)
    axes.axhline(0, color="black", linewidth=0.3)

    largest = max(abs(r) for _, points in sweeps for r in points["residual_ff"])
    span = max(RESIDUAL_LIMIT_FF, largest) * 1.25
    axes.set_ylim(-span, span)
    axes.set_xlabel("Mismatch (pF)")
    axes.set_ylabel("Residual (fF)")
    axes.grid(True, linewidth=0.3)
    figure.legend(loc="outside upper center", fontsize="small", ncol=len(sweeps) + 1, frameon=False)

    save(figure, out_dir, "residual_sweep.png")


def main():
    parser = Parser(description="Draw the datasheet's plots from simulation and model records.")
    parser.add_argument("--cal", metavar="FILE", help="ngspice wrdata of one whole-channel calibration")
    parser.add_argument("--dnl", metavar="CORNER=FILE", type=corner_file, action="append", default=[],
                        help="fine trim DNL and INL table of one corner")
    parser.add_argument("--sweep", metavar="CORNER=FILE", type=corner_file, action="append", default=[],
                        help="residual sweep record of one corner")
    parser.add_argument("--out", metavar="DIR", default="doc", help="directory for the PNGs (default doc)")
    args = parser.parse_args()

    if not (args.cal or args.dnl or args.sweep):
        parser.error("nothing to plot, give --cal, --dnl or --sweep")

    # Every input is read before the first figure is drawn, so a bad file leaves no plot behind
    try:
        check_corners("--dnl", args.dnl)
        check_corners("--sweep", args.sweep)
        cal = read_cal(args.cal) if args.cal else None
        tables = [(corner, read_dnl(path)) for corner, path in args.dnl]
        sweeps = [(corner, read_sweep(path)) for corner, path in args.sweep]
    except InputError as error:
        sys.stderr.write(f"plots: {error}\n")
        return 1

    out_dir = Path(args.out)
    try:
        if cal is not None:
            plot_cal(cal, out_dir)
        if tables:
            plot_dnl(tables, out_dir)
        if sweeps:
            plot_sweep(sweeps, out_dir)
    except OSError as error:
        sys.stderr.write(f"plots: {error.filename or out_dir}: cannot write ({error.strerror or error})\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

SIZE = (7, 4)
DPI = 100
VREF = 1.8
CODES = 64
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOAD = re.compile(rf"\biload=({NUMBER})([munp]?)\b")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class Failed(Exception):
    pass


# READERS

def read_record(path, vectors):
    """Scale and vectors of a wrdata file, which writes the scale before every vector."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise Failed(f"{path} holds no record")
    try:
        table = np.array([[float(token) for token in line] for line in lines])
    except ValueError:
        raise Failed(f"{path} has a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != 2 * vectors:
        raise Failed(f"{path} is not a record of {vectors} vectors")
    if not np.all(np.isfinite(table)):
        raise Failed(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]) or np.any(np.diff(scale) <= 0):
        raise Failed(f"{path} has scales that differ or do not rise")
    return scale, table[:, 1::2].T


def read_table(path, columns):
    """Columns of a CSV file with a header line, as float arrays by name."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in csv.reader(handle) if line]
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    except csv.Error as error:
        raise Failed(f"{path} is not CSV: {error}")
    if not lines or [name.strip() for name in lines[0]] != columns:
        raise Failed(f"{path} does not start with the header {','.join(columns)}")
    if len(lines) < 3:
        raise Failed(f"{path} holds fewer than two lines of values")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise Failed(f"{path} line {number} has {len(line)} fields, not {len(columns)}")
        try:
            rows.append([float(field) for field in line])
        except ValueError:
            raise Failed(f"{path} line {number} is not numbers")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise Failed(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def load_of(where):
    """Load current in amperes from a condition such as 'tt iload=0.1m'."""
    match = LOAD.search(where)
    if not match:
        raise Failed(f"the condition {where!r} names no load current")
    return float(match[1]) * PREFIXES[match[2]]


def margins_by_load(path, row="phase_margin"):
    """(load in mA, margin, condition) of one row of a signoff sim values.csv, sorted by load."""
    try:
        values, _ = datasheet.read_values(path)
    except datasheet.Failed as problem:
        raise Failed(str(problem)) from None
    points = {}
    for value, where in values.get(row, []):
        load = load_of(where) * 1e3
        if load in points:
            raise Failed(f"{path} gives {row} twice at {load:g} mA")
        points[load] = (value, where)
    if len(points) < 2:
        raise Failed(f"{path} gives {row} at fewer than two loads")
    return [(load, *points[load]) for load in sorted(points)]


def run_folder(where):
    """signoff's run folder of a condition, such as tt_iload_0.1m for 'tt iload=0.1m'."""
    return re.sub(r"[^\w.+-]", "_", where)


def corner_of(record):
    """The corner of a run from its folder, such as tt for spec/psrr/tt/psrr.dat."""
    return Path(record).parent.name


# TRIM LINEARITY

def trim_steps(codes, volts):
    """Codes, output in code order, LSB in volts and DNL in LSB of each step from code k to k + 1.

    The LSB is the end-point slope, so a transfer that falls with the code keeps a negative LSB
    and its DNL reads as for a rising one.
    """
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(codes, kind="stable")
    codes, volts = codes[order], np.asarray(volts, dtype=float)[order]
    if len(codes) != CODES or np.any(codes != np.arange(CODES)):
        raise Failed(f"the trim codes are not the {CODES} codes from 0 to {CODES - 1}, each once")
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    if lsb == 0:
        raise Failed("the trim transfer has no span")
    return codes, volts, lsb, np.diff(volts) / lsb - 1


# PLOTS

def finish(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def activity(record, out):
    time, (vout, gate, ready) = read_record(record, 3)
    time = time * 1e6
    window = time >= 26
    rise = np.flatnonzero(ready > VREF / 2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    top.plot(time[window], (vout[window] - VREF) * 1e3, color="tab:blue", linewidth=0.8)
    late = time >= 35
    top.axhline((np.mean(vout[late]) - VREF) * 1e3, color="tab:red", linestyle="--",
                linewidth=1, label="average from 35 us")
    top.set_ylabel("vout - 1.8 V (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time[window], gate[window], color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("gate (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    if rise.size and time[rise[0]] >= 26:
        for axis in (top, bottom):
            axis.axvline(time[rise[0]], color="tab:green", linewidth=1)
        top.plot([], [], color="tab:green", label="ready asserted")
    top.legend(loc="lower left", fontsize=8)
    top.set_title(f"1 to 10 mA load pulses at the clock rate from 31 us, {corner_of(record)} "
                  "(extracted core)")
    finish(figure, out)


def supply_rejection(record, out):
    frequency, (rejection,) = read_record(record, 1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, rejection, color="tab:blue")
    axis.axvline(100e3, color="tab:gray", linestyle=":", linewidth=1)
    axis.axhline(30, color="tab:red", linestyle="--", linewidth=1, label="30 dB at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Supply rejection at 5 mA, {corner_of(record)} (extracted core)")
    finish(figure, out)


def stability(values, runs, out):
    points = margins_by_load(values)
    corners = {where.split()[0] for _, _, where in points}
    if len(corners) != 1:
        raise Failed(f"{values} holds more than one corner: " + ", ".join(sorted(corners)))
    loads = np.array([load for load, _, _ in points])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.semilogx(loads, [margin for _, margin, _ in points], marker="o", color="tab:blue")
    left.axhline(55, color="tab:red", linestyle="--", linewidth=1, label="55 degrees")
    left.set_xlabel("load (mA)")
    left.set_ylabel("phase margin (degrees)")
    left.legend(loc="lower right", fontsize=8)
    left.grid(alpha=0.3, which="both")
    for load, _, where in points:
        record = Path(runs) / run_folder(where) / "stability.dat"
        frequency, (magnitude, _) = read_record(record, 2)
        right.semilogx(frequency, magnitude, label=f"{load:g} mA")
    right.axhline(0, color="tab:gray", linewidth=0.8)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("loop gain (dB)")
    right.legend(loc="lower left", fontsize=7)
    right.grid(alpha=0.3, which="both")
    figure.suptitle(f"Loop stability against load with 200 pF, {corners.pop()} (extracted core)")
    finish(figure, out)


def load_regulation(path, out):
    table = read_table(path, ["code", "iload_ma", "transistor_v", "model_v"])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for index, code in enumerate(np.unique(table["code"])):
        chosen = table["code"] == code
        order = np.argsort(table["iload_ma"][chosen])
        load = table["iload_ma"][chosen][order]
        transistors = table["transistor_v"][chosen][order]
        model = table["model_v"][chosen][order]
        color = f"C{index}"
        left.semilogx(load, (transistors - VREF) * 1e3, color=color, label=f"code {code:g}")
        left.semilogx(load, (model - VREF) * 1e3, color=color, linestyle="--")
        right.semilogx(load, (model - transistors) * 1e3, color=color, label=f"code {code:g}")
    left.set_xlabel("load (mA)")
    left.set_ylabel("vout - 1.8 V (mV)")
    left.legend(loc="center right", fontsize=7, title="solid: transistors, dashed: model",
                title_fontsize=7)
    left.grid(alpha=0.3, which="both")
    for limit in (-3, 3):
        right.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    right.set_xlabel("load (mA)")
    right.set_ylabel("model - transistors (mV)")
    right.grid(alpha=0.3, which="both")
    figure.suptitle(f"Load regulation, transistors (extracted core) and model, {corner_of(path)}")
    finish(figure, out)


def trim(path, out):
    table = read_table(path, ["code", "transistor_v", "model_v"])
    codes, transistors, lsb_transistors, dnl_transistors = trim_steps(table["code"],
                                                                      table["transistor_v"])
    _, model, lsb_model, dnl_model = trim_steps(table["code"], table["model_v"])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(codes, (transistors - VREF) * 1e3, color="tab:blue", label="transistors")
    left.plot(codes, (model - VREF) * 1e3, color="tab:orange", linestyle="--", label="model")
    left.set_xlabel("trim code")
    left.set_ylabel("vout - 1.8 V (mV)")
    left.legend(loc="best", fontsize=8)
    left.grid(alpha=0.3)
    steps = codes[:-1]
    right.step(steps, dnl_transistors, where="post", color="tab:blue",
               label=f"transistors, LSB {lsb_transistors * 1e3:.3g} mV")
    right.step(steps, dnl_model, where="post", color="tab:orange", linestyle="--",
               label=f"model, LSB {lsb_model * 1e3:.3g} mV")
    right.set_xlabel("step from code")
    right.set_ylabel("DNL (LSB)")
    right.legend(loc="best", fontsize=8)
    right.grid(alpha=0.3)
    figure.suptitle(f"Trim transfer and DNL, transistors (extracted core) and model, "
                    f"{corner_of(path)}")
    finish(figure, out)


def burst(path, out):
    table = read_table(path, ["time_us", "iload_ma", "transistor_v", "model_v"])
    if np.any(np.diff(table["time_us"]) < 0):
        raise Failed(f"{path} has times that go back")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    top.plot(table["time_us"], (table["transistor_v"] - VREF) * 1e3, color="tab:blue",
             label="transistors")
    top.plot(table["time_us"], (table["model_v"] - VREF) * 1e3, color="tab:orange",
             linestyle="--", label="model")
    top.set_ylabel("vout - 1.8 V (mV)")
    top.legend(loc="best", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(table["time_us"], table["iload_ma"], color="tab:gray")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Load burst, transistors (extracted core) and model, {corner_of(path)}")
    finish(figure, out)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from bench runs.")
    parser.add_argument("--activity", type=Path, help="activity.dat of the activity bench")
    parser.add_argument("--psrr", type=Path, help="psrr.dat of the psrr bench")
    parser.add_argument("--stability", type=Path,
                        help="spec folder of a stability run over several loads")
    parser.add_argument("--loadreg", type=Path, help="loadreg.csv of the model bench")
    parser.add_argument("--trim", type=Path, help="trim.csv of the model bench")
    parser.add_argument("--burst", type=Path, help="burst.csv of the model bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    jobs = []
    if arguments.activity:
        jobs.append(("activity.png", lambda out: activity(arguments.activity, out)))
    if arguments.psrr:
        jobs.append(("psrr.png", lambda out: supply_rejection(arguments.psrr, out)))
    if arguments.stability:
        jobs.append(("stability.png", lambda out: stability(
            arguments.stability / "values.csv", arguments.stability / "stability", out)))
    if arguments.loadreg:
        jobs.append(("loadreg.png", lambda out: load_regulation(arguments.loadreg, out)))
    if arguments.trim:
        jobs.append(("trim.png", lambda out: trim(arguments.trim, out)))
    if arguments.burst:
        jobs.append(("burst.png", lambda out: burst(arguments.burst, out)))
    if not jobs:
        parser.error("no record given")

    failures = 0
    for name, draw in jobs:
        try:
            draw(arguments.out / name)
            print(f"plot_datasheet: wrote {arguments.out / name}")
        except Failed as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

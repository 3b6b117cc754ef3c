#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/diptrimrail.toml"
PENDING = "signoff/pending"
TEMPLATE = "doc/datasheet.in.md"
OUT = "doc/datasheet.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
CORE_DECKS = ("spice/dtr_core.spice", "spice/dtr_top.spice")
CORE = "dtr_core"
PLACEHOLDER = re.compile(r"\{\{\s*([a-z_]+)(?:\s+([A-Za-z0-9_]+))?\s*\}\}")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?", re.IGNORECASE | re.MULTILINE)


class Failed(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    own: bool = False


@dataclasses.dataclass
class Entry:
    row: Row
    values: list  # (value, where) in the order of the values file
    source: str
    pending: str | None = None
    as_printed: bool = False  # the bench lets a negative figure stand against a lone maximum


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise Failed(f"{path} is not valid TOML: {error}")


def load_config(path, root="."):
    """Rows, benches, cells and corners of a configuration and the files it includes.

    Rows of the top file are marked as the project's own, the included ones as the specification's.
    """
    merged = {"spec": [], "bench": [], "cell": [], "corner": [], "name": None}
    top = Path(path).resolve()
    add_file(merged, top, Path(root), [top], own=True)
    merged["name"] = merged["name"] or Path(path).stem
    return merged


def add_file(merged, path, root, chain, own):
    data = read_toml(path)
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = (root / include).resolve()
        if included in chain:
            raise Failed(f"{include} includes itself")
        add_file(merged, included, root, chain + [included], own=False)
    if own and "name" in data:
        merged["name"] = data["name"]
    for spec in data.get("spec", []):
        merged["spec"].append(make_row(spec, own))
    for key in ("bench", "cell", "corner"):
        merged[key] += data.get(key, [])


def make_row(spec, own):
    try:
        name, figure = spec["name"], spec["figure"]
    except KeyError as error:
        raise Failed(f"a [[spec]] row has no {error.args[0]}")
    return Row(name=name, figure=figure, unit=spec.get("unit", ""), about=spec.get("about", ""),
               low=spec.get("min"), high=spec.get("max"), stretch=bool(spec.get("stretch")),
               samples=int(spec.get("samples", 0)), statistic=spec.get("statistic", ""),
               own=own)


def read_pending(path, config_name):
    """Reasons of the rows that the pending list names, by row name or pattern."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    reasons = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        reasons[parts[2] if len(parts) > 2 else "*"] = reason.strip()
    return reasons


def pending_reason(name, reasons):
    for pattern, reason in reasons.items():
        if fnmatch.fnmatchcase(name, pattern):
            return reason
    return None


# SOURCE OF A FIGURE

def deck_files(deck, root, seen=None):
    """A deck and the files it includes, relative to the project's root as signoff runs it."""
    seen = set() if seen is None else seen
    path = Path(root) / deck
    if deck in seen:
        return seen
    seen.add(deck)
    try:
        text = path.read_text()
    except OSError as error:
        raise Failed(f"cannot read the deck {deck}: {error}")
    for include in INCLUDE.findall(text):
        nested = Path(include) if (Path(root) / include).exists() else Path(deck).parent / include
        if (Path(root) / nested).exists():
            deck_files(str(nested), root, seen)
    return seen


# Benches whose figures come from neither a netlist nor the model alone
OWN_SOURCES = {"logic": "RTL, in Icarus and around the model", "flow": "routed layout of the logic"}


def core_is_drawn(config):
    return any(cell.get("name") == CORE and (cell.get("layout") or cell.get("extracted"))
               for cell in config["cell"])


def source_of(row, config, root="."):
    """model, extracted core, schematic, or no bench, from the row's bench."""
    bench_name, _, figure = row.figure.rpartition(".")
    if bench_name == "model":
        return "model against extracted core" if "error" in figure else "model"
    benches = {bench["name"]: bench for bench in config["bench"]}
    if bench_name not in benches:
        return "no bench"
    if bench_name in OWN_SOURCES:
        return OWN_SOURCES[bench_name]
    bench = benches[bench_name]
    if "deck" in bench:
        holds_core = any(Path(name).as_posix() in CORE_DECKS
                         for name in deck_files(bench["deck"], root))
    else:
        cells = bench.get("cell", [])
        holds_core = CORE in ([cells] if isinstance(cells, str) else cells)
    return "extracted core" if holds_core and core_is_drawn(config) else "schematic"


# VALUES

def read_values(path):
    """{row: [(value, where), ...]} from a values.csv, in file order. Anything odd fails."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    except csv.Error as error:
        raise Failed(f"{path} is not CSV: {error}")
    if not lines or lines[0] != HEADER:
        raise Failed(f"{path} does not start with the header {','.join(HEADER)}")
    values, units, places = {}, {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise Failed(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = (field.strip() for field in fields)
        if not name or not where:
            raise Failed(f"{path} line {number} has no row or no condition")
        try:
            value = float(text)
        except ValueError:
            raise Failed(f"{path} line {number} has the value {text!r}, not a number")
        if not math.isfinite(value):
            raise Failed(f"{path} line {number} has the value {text!r}")
        if (name, where) in places:
            raise Failed(f"{path} line {number} repeats {name} at {where}")
        if units.setdefault(name, unit) != unit:
            raise Failed(f"{path} line {number} gives {name} in {unit!r}, earlier lines in "
                         f"{units[name]!r}")
        places.add((name, where))
        values.setdefault(name, []).append((value, where))
    return values, units


def entries_of(config, values, units, reasons, root="."):
    names = [row.name for row in config["spec"]]
    unknown = [name for name in values if name not in names]
    if unknown:
        raise Failed("the values hold rows that the configuration does not have: "
                     + ", ".join(unknown))
    entries = []
    for row in config["spec"]:
        if row.name in units and units[row.name] != row.unit:
            raise Failed(f"{row.name} is in {units[row.name]!r} in the values and in "
                         f"{row.unit!r} in the configuration")
        entries.append(Entry(row, values.get(row.name, []), source_of(row, config, root),
                             pending_reason(row.name, reasons), printed_as_is(row, config)))
    return entries


def printed_as_is(row, config):
    bench_name, _, figure = row.figure.rpartition(".")
    return any(bench.get("name") == bench_name and figure in bench.get("as_printed", [])
               for bench in config["bench"])


# WORST FIGURE

def margin(row, value):
    """Room inside the limits, negative outside, None for a row with no limit."""
    rooms = []
    if row.low is not None:
        rooms.append(value - row.low)
    if row.high is not None:
        rooms.append(row.high - value)
    return min(rooms) if rooms else None


def worst(row, pairs):
    """The (value, where) with the least room. The first of equals wins."""
    if not pairs:
        return None
    if row.low is None and row.high is None:
        return None
    return min(pairs, key=lambda pair: margin(row, pair[0]))


def extremes(pairs):
    return min(pairs, key=lambda pair: pair[0]), max(pairs, key=lambda pair: pair[0])


def status(entry):
    row, pairs = entry.row, entry.values
    if entry.pending is not None:
        return f"pending: {entry.pending}"
    if not pairs:
        return "not run"
    found = worst(row, pairs)
    if found is None:
        return "stretch, reported" if row.stretch else "reported"
    judged = "met" if margin(row, found[0]) >= 0 else "not met"

    # signoff fails a figure that meets a lone maximum only by being negative, so the datasheet
    # must not call it met either.
    if row.low is None and not entry.as_printed and any(value < 0 for value, _ in pairs):
        judged = "not met"
    return f"stretch, {judged}" if row.stretch else judged


# FORMATTING

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    if row.low is None and row.high is None:
        text = "reported"
    elif row.low is not None and row.high is not None:
        text = (f"exactly {with_unit(row.low, row.unit)}" if row.low == row.high else
                f"{number(row.low)} to {with_unit(row.high, row.unit)}")
    elif row.low is not None:
        text = f"at least {with_unit(row.low, row.unit)}"
    else:
        text = f"at most {with_unit(row.high, row.unit)}"
    if row.samples:
        text += f", {row.samples} samples a corner"
    if row.statistic:
        text += f", {row.statistic}"
    return text


def figure_text(entry):
    """Worst figure and where, or the range of a reported row, or not run."""
    pairs = entry.values
    if not pairs:
        return "not run", ""
    found = worst(entry.row, pairs)
    if found is not None:
        return with_unit(found[0], entry.row.unit), found[1]
    low, high = extremes(pairs)
    if low[0] == high[0]:
        return with_unit(low[0], entry.row.unit), low[1]
    return (f"{number(low[0])} to {with_unit(high[0], entry.row.unit)}",
            f"{low[1]} to {high[1]}")


def range_text(entry):
    pairs = entry.values
    if not pairs:
        return ""
    low, high = extremes(pairs)
    count = f"{len(pairs)} value" + ("s" if len(pairs) > 1 else "")
    if low[0] == high[0]:
        return f"{with_unit(low[0], entry.row.unit)} ({count})"
    return f"{number(low[0])} to {with_unit(high[0], entry.row.unit)} ({count})"


def cell(text):
    return " ".join(str(text).split()).replace("|", "/")


def rows_table(entries, run):
    lines = ["| row | description | limit | worst figure | at | range | netlist | run | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        figure, where = figure_text(entry)
        shown_run = run if entry.values else ""
        lines.append("| " + " | ".join(cell(text) for text in (
            entry.row.name, entry.row.about, limit_text(entry.row), figure, where,
            range_text(entry), entry.source, shown_run, status(entry))) + " |")
    return "\n".join(lines)


def passives(corner):
    resistors, capacitors = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return resistors if resistors == capacitors else f"res {resistors}, cap {capacitors}"


def corners_table(corners):
    lines = ["| corner | process | vdd (V) | temperature (C) | passives | vref (V) | vcore (V) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives(corner)} | {params.get('vref', '')} | "
                     f"{params.get('vcore', '')} |")
    return "\n".join(lines)


def figure_phrase(entry, run):
    figure, where = figure_text(entry)
    if not entry.values:
        return f"not run in the {run}"
    return f"{figure} ({where}, {entry.source}, {run})"


def curves_text(curves_run):
    if not curves_run:
        raise Failed("the template names the curves' run, and no --curves-run was given")
    return curves_run


def summary(entries):
    counts = {}
    for entry in entries:
        word = status(entry).partition(":")[0]
        counts[word] = counts.get(word, 0) + 1
    phrases = ["met", "not met", "stretch, met", "stretch, not met", "reported",
               "stretch, reported", "pending", "not run"]
    parts = []
    for word in phrases:
        if word in counts:
            kind, _, judged = word.rpartition(", ")
            noun = "stretch row" if kind else ""
            if noun and counts[word] > 1:
                noun += "s"
            parts.append(" ".join(filter(None, [str(counts[word]), noun, judged])))
    return ", ".join(parts)


# DOCUMENT

def render(template, config, entries, run, values_path, template_path, curves_run=None):
    by_name = {entry.row.name: entry for entry in entries}
    tables = {
        "run": lambda: run,
        "curves_run": lambda: curves_text(curves_run),
        "corners": lambda: corners_table(config["corner"]),
        "specification_rows": lambda: rows_table(
            [entry for entry in entries if not entry.row.own], run),
        "own_rows": lambda: rows_table([entry for entry in entries if entry.row.own], run),
        "summary": lambda: summary(entries),
    }

    def fill(match):
        key, argument = match.group(1), match.group(2)
        if key == "figure":
            if argument not in by_name:
                raise Failed(f"the template asks for the figure of {argument}, which is no row")
            return figure_phrase(by_name[argument], run)
        if key not in tables or argument:
            raise Failed(f"the template holds an unknown placeholder {match.group(0)!r}")
        return tables[key]()

    body = PLACEHOLDER.sub(fill, template)
    if "{{" in body or "}}" in body:
        raise Failed("the template holds a placeholder that is not closed")
    missing = [key for key in ("specification_rows", "own_rows", "corners")
               if not re.search(r"\{\{\s*" + key + r"\s*\}\}", template)]
    if missing:
        raise Failed("the template has no place for " + ", ".join(missing))
    generated = (f"Generated by scripts/datasheet.py from {template_path} and {values_path}, "
                 f"the values of the {run}. Remake it with `make datasheet`.")
    return generated + "\n\n" + body


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run's "
                                                 "values.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run-name", required=True,
                        help='the run that wrote the values, e.g. "sign-off run of 25 December '
                             '2026"')
    parser.add_argument("--curves-run", help="the runs that the curves were drawn from")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)

    try:
        run = " ".join(arguments.run_name.split())
        if not run:
            raise Failed("the run has no name")
        config = load_config(arguments.config, arguments.root)
        reasons = read_pending(arguments.pending, config["name"])
        values, units = read_values(arguments.values)
        entries = entries_of(config, values, units, reasons, arguments.root)
        try:
            template = Path(arguments.template).read_text()
        except OSError as error:
            raise Failed(f"cannot read {arguments.template}: {error}")
        text = render(template, config, entries, run, arguments.values, arguments.template,
                      arguments.curves_run)
    except Failed as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    Path(arguments.out).write_text(text)
    print(f"datasheet: {len(entries)} rows from the {run}: {summary(entries)}; "
          f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import dataclasses
import datetime
import hashlib
import itertools
import json
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"
JOBS = 3
POINTS = ["ss_3v135_85c", "ff_3v6_m40c", "ff_3v135_85c", "ss_3v135_m40c_rclow",
          "ff_3v6_85c_rchigh", "sf_3v6_m40c", "fs_3v135_m40c"]

# Files that a run reads besides its netlists and configuration
SOURCES = ["spice", "benches", "rtl", "scripts/wake_measure.py", "build/logic", "build/extracted"]

# BENCHES
BENCHES = ["activity", "wake", "quiescent", "powercut", "powerdown", "shifters", "railgood",
           "trimlogic", "startup", "comparator", "loadstep", "loadreg", "stability", "trimdac",
           "psrr", "amp", "driver", "pulses", "boost", "blip"]
LEFT_OUT = {
    "model": "it fits the model at the sign-off corners, where the model's figures are stated; the "
             "transistor benches that it fits to run at every crossing point.",
    "logic": "it runs once with no analog corner: the logic in Icarus, and around the model at its "
             "default parameters.",
    "flow": "the stock flow runs once and times its own slow and fast corners of the logic library.",
    "pair": "it reads device parameters by name, which only the schematic has, and reports the "
            "pair's operating point for the README at the sign-off corners.",
    "cmpnoise": "the comparator's noise estimate was added after the crossings run of 25 December 2026 "
                "and has not been run at these points.",
    "powerup": "its supply ramp is simulated for 150 us against 34 us for the wake bench, and at "
               "tt it took 235 s of wall time against 95 s for wake (`signoff sim "
               "signoff/diptrimrail.toml powerup --corner tt --samples 0 -j 1`, then the same "
               "for wake, 25 December 2026, with the 60-finger driver). Its one row is stated at "
               "tt alone. The search after a supply ramp with enable high is therefore not "
               "covered at these points.",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_MEASURED = re.compile(
    rf"row (\S+), (met|missed|measured)( on the schematic)?: ({NUMBER})(?: (\S+))? "
    rf"\((at least {NUMBER}, at most {NUMBER}|at least {NUMBER}|at most {NUMBER}|no limit)\) "
    rf"at (.+?)(?:; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, (\d+) outside)?)?")
ROW_EMPTY = re.compile(r"row (\S+), not measured: (.*)")
CLOSING = re.compile(r"Not a sign-off\. (.*); runs in (\S+)")
BENCH_LINE = re.compile(r"(\w+) (\S+(?: \w+=\S+)*): (.*)")
FIGURE = re.compile(rf"([a-z_]\w*)=(none|{NUMBER}(?:\.\.{NUMBER})?)")
SUMMARY_CUT = re.compile(r" and \d+ more$")


class Failed(Exception):
    pass


@dataclasses.dataclass
class RowLine:
    name: str
    status: str
    fault: str = ""
    on_schematic: bool = False
    value: float | None = None
    unit: str = ""
    limits: str = ""
    where: str = ""
    count: int = 1
    low: float | None = None
    high: float | None = None


@dataclasses.dataclass
class Output:
    figures: dict  # (bench, where): {name: value, or (low, high), or None}
    faults: dict  # (bench, where): text
    rows: dict
    netlists: str


@dataclasses.dataclass
class Entry:
    row: str
    limit: str
    figure: str = ""
    status: str = ""
    where: str = ""
    note: str = ""
    netlist: str = ""
    failed: bool = False
    missed: bool = False
    stretch: bool = False


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise Failed(f"{path} is not valid TOML: {error}")


def load_config(path, points, root="."):
    """Benches and rows of the included files and then the file's own, and the points' corners."""
    own = read_toml(path)
    merged = {"corner": [], "bench": [], "spec": []}
    add_config(merged, own, root, [Path(path).resolve()])
    corners = {corner["name"]: corner for corner in merged["corner"]}
    missing = [name for name in points if name not in corners]
    if missing:
        raise Failed("no [[corner]] for the points " + ", ".join(missing))
    loose = [corner["name"] for corner in own.get("corner", []) if corner["name"] not in points]
    if loose:
        raise Failed(f"{path} has corners that are not points: " + ", ".join(loose))
    return merged, [corners[name] for name in points]


def add_config(merged, data, root, chain):
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        path = (Path(root) / include).resolve()
        if path in chain:
            raise Failed(f"{include} includes itself")
        add_config(merged, read_toml(path), root, chain + [path])
    for key in merged:
        merged[key] += data.get(key, [])


def config_files(path, root="."):
    files = [Path(path)]
    includes = read_toml(path).get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        files += config_files(Path(root) / include, root)
    return files


def bench_of(spec):
    return spec["figure"].rpartition(".")[0]


def quantity_of(spec):
    return spec["figure"].rpartition(".")[2].lower()


def judged_specs(config, benches):
    """Rows that a run of these benches with --samples 0 judges, in the order of the file."""
    return [spec for spec in config["spec"]
            if bench_of(spec) in benches and not spec.get("samples")]


def check_benches(config, benches, left_out):
    configured = [bench["name"] for bench in config["bench"]]
    unknown = [name for name in benches if name not in configured]
    if unknown:
        raise Failed("no [[bench]] of these names: " + ", ".join(unknown))
    loose = [name for name in configured if name not in benches and name not in left_out]
    if loose:
        raise Failed("benches neither run nor left out with a reason: " + ", ".join(loose))


def conditions(spec, point):
    """Where texts of a row at one point, spelled and ordered as signoff spells them."""
    at = {name.lower(): value if isinstance(value, list) else [value]
          for name, value in sorted(spec.get("at", {}).items())}
    return [" ".join([point, *(f"{name}={value}" for name, value in zip(at, values))])
            for values in itertools.product(*at.values())]


# JUDGE

def limits_text(spec):
    """The limits as signoff prints them after a row's figure."""
    words = [f"at {word} {spec[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
             if spec.get(key) is not None]
    return ", ".join(words) or "no limit"


def margin(spec, value):
    """Room inside the limits, negative outside, None for a row with no limit."""
    rooms = [value - spec["min"]] if spec.get("min") is not None else []
    if spec.get("max") is not None:
        rooms.append(spec["max"] - value)
    return min(rooms) if rooms else None


def judge(spec, value):
    room = margin(spec, value)
    if room is None:
        return "reported"
    return "met" if room >= 0 else "not met"


def worst(spec, pairs):
    """The (value, where) with the least room. The first of equals wins, as in signoff."""
    if not pairs:
        raise Failed(f"{spec['name']} has no value to judge")
    if margin(spec, pairs[0][0]) is None:
        raise Failed(f"{spec['name']} has no limit, so it has no worst value")
    return min(pairs, key=lambda pair: margin(spec, pair[0]))


def extremes(pairs):
    if not pairs:
        raise Failed("no values")
    return min(pairs, key=lambda pair: pair[0]), max(pairs, key=lambda pair: pair[0])


# PARSER

def parse_figures(text, label):
    """name=value pairs of one bench line. A range a..b is one run that printed a name twice."""
    text = SUMMARY_CUT.sub("", text)
    figures = {}
    for part in text.split(", "):
        match = FIGURE.fullmatch(part)
        if not match:
            raise Failed(f"garbled figure {part!r} in the line of {label}")
        name, word = match.groups()
        if word == "none":
            figures[name] = None
        elif ".." in word[1:]:
            low, high = re.fullmatch(rf"({NUMBER})\.\.({NUMBER})", word).groups()
            figures[name] = (float(low), float(high))
        else:
            figures[name] = float(word)
    return figures


def parse_row(line):
    match = ROW_EMPTY.fullmatch(line)
    if match:
        return RowLine(match[1], "not measured", fault=match[2])
    match = ROW_MEASURED.fullmatch(line)
    if not match:
        raise Failed(f"garbled row line: {line!r}")
    (name, status, schematic, value, unit, limits, where, count, low, high,
     outside) = match.groups()
    return RowLine(name, status, on_schematic=bool(schematic), value=float(value),
                   unit=unit or "", limits=limits, where=where, count=int(count or 1),
                   low=float(low) if low else None, high=float(high) if high else None)


def parse_output(text, benches, point):
    """Every line that signoff sim printed for one point. Anything else is an error."""
    figures, faults, rows, netlists = {}, {}, {}, None
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if netlists is not None:
            raise Failed(f"a line after the closing line: {line!r}")
        if line.startswith("row "):
            row = parse_row(line)
            if row.name in rows:
                raise Failed(f"row {row.name} is printed twice")
            rows[row.name] = row
            continue
        match = CLOSING.fullmatch(line)
        if match:
            netlists = match[1]
            continue
        match = BENCH_LINE.fullmatch(line)
        if not match or match[1] not in benches or match[2].split()[0] != point:
            raise Failed(f"unexpected line: {line!r}")
        if rows:
            raise Failed(f"a bench line after the row lines: {line!r}")
        bench, where, content = match.groups()
        if (bench, where) in figures or (bench, where) in faults:
            raise Failed(f"{bench} at {where} is printed twice")
        if FIGURE.match(content):
            figures[bench, where] = parse_figures(content, f"{bench} at {where}")
        else:
            faults[bench, where] = content
    if netlists is None:
        raise Failed("the output ends before signoff's closing line, so the run did not finish")
    return Output(figures, faults, rows, netlists)


# NETLISTS

def read_netlists(folder):
    """{(bench, run folder): (extracted cells, schematic cells)} of one point's run."""
    folder = Path(folder)
    files = {path.name: path.read_text() for path in sorted((folder / "netlists").glob("*.spice"))}
    if not files:
        raise Failed(f"{folder / 'netlists'} holds no netlist")
    used = {}
    for path in sorted((folder / "spec").glob("*/*/cells.spice")):
        text = path.read_text()
        found = [name for name, body in files.items() if body.strip() and body in text]
        extracted = [name.removesuffix(".spice") for name in found
                     if not name.endswith(".schematic.spice")]
        schematic = [name.removesuffix(".schematic.spice") for name in found
                     if name.endswith(".schematic.spice")]
        if not found:
            raise Failed(f"{path} holds none of the run's netlists")
        used[path.parent.parent.name, path.parent.name] = (extracted, schematic)
    return used


def digest_of(paths):
    digest = hashlib.sha256()
    for top in map(Path, paths):
        for path in sorted([top] if top.is_file() else top.rglob("*")):
            if path.is_file():
                name = path.name if path == top else str(path.relative_to(top.parent))
                digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:8]


def circuit_of(folder, sources):
    """A short hash of the netlists that a run simulated and of its sources as it started."""
    netlists = digest_of(sorted((Path(folder) / "netlists").glob("*.spice")))
    return hashlib.sha256(f"{netlists} {sources}".encode()).hexdigest()[:8]


def mixed_circuits(results):
    """Runs whose circuit differs from the first run's. One table must hold one circuit."""
    circuits = [(name, result.get("circuit")) for name, result in results.items()]
    known = [(name, circuit) for name, circuit in circuits if circuit]
    if not known:
        return []
    first, circuit = known[0]
    return [(name, f"simulated circuit {other}, not circuit {circuit} of {first}; the design "
                   "changed during make crossings, so it must be run again")
            for name, other in known[1:] if other != circuit]


def stale_runs(results, current):
    return [name for name, result in results.items()
            if result["record"] and result["record"]["sources"][1] != current]


def run_folder(where):
    return re.sub(r"[^\w.+-]", "_", where)


def netlist_of(spec, line, netlists, point):
    """schematic, or the cells taken from their layout, for every condition of a row."""
    bench = bench_of(spec)
    extracted, schematic = set(), set()
    for where in conditions(spec, point):
        if (bench, run_folder(where)) not in netlists:
            raise Failed(f"no cells.spice of {bench} at {where}, so its netlist is unknown")
        cells = netlists[bench, run_folder(where)]
        extracted.update(cells[0])
        schematic.update(cells[1])
    if line.on_schematic != bool(schematic):
        raise Failed(f"signoff and the cells of {bench} disagree on whether a schematic was used")
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(sorted(extracted))


# ONE POINT

def check_row_line(spec, line):
    """Disagreements between the row line and this script's reading of the configuration."""
    problems = []
    if line.limits != limits_text(spec):
        problems.append(f"limits printed as {line.limits!r}, configured as "
                        f"{limits_text(spec)!r}")
    status = {"met": "met", "missed": "not met", "measured": "reported"}[line.status]
    if judge(spec, line.value) != status:
        problems.append(f"signoff says {line.status}, the limits say {judge(spec, line.value)}")
    return problems


def close(first, second):
    """Equal to the five significant digits of a bench line."""
    return abs(first - second) <= 6e-5 * max(abs(first), abs(second)) + 1e-12


def condition_values(spec, output, point):
    """(value, where) of a row's figure at each of its conditions, from the bench lines."""
    bench, name = bench_of(spec), quantity_of(spec)
    pairs = []
    for where in conditions(spec, point):
        if (bench, where) not in output.figures:
            raise Failed(f"no figures of {bench} at {where}")
        value = output.figures[bench, where].get(name, "absent")
        if value == "absent" or value is None:
            raise Failed(f"{bench} at {where} printed no value of {name}")
        values = list(value) if isinstance(value, tuple) else [value]
        pairs += [(number, where) for number in values]
    return pairs


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def condition_text(where, point):
    return where.removeprefix(point).strip() or "nominal"


def point_entries(specs, output, point, netlists):
    """One entry a row. A row that the output does not carry is a failure."""
    entries = []
    for spec in specs:
        entry = Entry(spec["name"], limit_phrase(spec), stretch=bool(spec.get("stretch")))
        entries.append(entry)
        line = output.rows.get(spec["name"])
        if line is None:
            entry.status, entry.failed = "FAILED", True
            entry.note = "signoff printed no line for the row"
            continue
        if line.status == "not measured":
            entry.status, entry.failed = "FAILED", True
            entry.note = "not measured: " + line.fault
            continue
        unit = spec.get("unit", "")
        try:
            problems = check_row_line(spec, line)
            entry.netlist = netlist_of(spec, line, netlists, point)
            pairs = condition_values(spec, output, point)
            if len(pairs) != line.count:
                problems.append(f"{len(pairs)} values in the bench lines, {line.count} in the row")
            if margin(spec, line.value) is None:
                low, high = extremes(pairs)
                if line.count > 1 and not (close(low[0], line.low) and close(high[0], line.high)):
                    problems.append("the range in the bench lines differs from the row's")
                entry.status = "reported"
                if low[0] == high[0]:
                    entry.figure = figure_text(line.value, unit)
                    entry.where = condition_text(line.where, point)
                else:
                    entry.figure = f"{low[0]:.4g} to {figure_text(high[0], unit)}"
                    entry.where = (f"{condition_text(low[1], point)} to "
                                   f"{condition_text(high[1], point)}")
            else:
                # Two conditions equal to five digits may be ordered differently by signoff.
                value, where = worst(spec, pairs)
                named = [number for number, place in pairs if place == line.where]
                if not (close(value, line.value) and named and close(named[0], line.value)):
                    problems.append(f"worst value {value:.5g} at {where} in the bench lines, "
                                    f"{line.value:.7g} at {line.where} in the row")
                entry.figure = figure_text(line.value, unit)
                entry.where = condition_text(line.where, point)
                entry.status = judge(spec, line.value)
                entry.missed = entry.status == "not met"
        except Failed as error:
            problems = [str(error)]
        if problems:
            entry.status, entry.failed = "FAILED", True
            entry.note = "; ".join(problems)
    return entries


def run_failures(specs, output, benches, exit_code):
    """What went wrong with a run as a whole, beside its rows."""
    problems = []
    expected = {spec["name"]: spec for spec in specs}
    for name in output.rows:
        if name not in expected:
            problems.append(f"signoff judged row {name}, which this table does not expect")
    for bench in benches:
        if not any(key[0] == bench for key in [*output.figures, *output.faults]):
            problems.append(f"{bench} printed nothing")
    for (bench, where), text in output.faults.items():
        problems.append(f"{bench} at {where}: {text}")
    gating = [name for name, line in output.rows.items() if line.status in
              ("missed", "not measured") and not expected.get(name, {}).get("stretch")]
    if exit_code != int(bool(gating or output.faults)):
        problems.append(f"signoff sim exited {exit_code}, which its output does not explain")
    return problems


def crashed_entries(specs, reason):
    return [Entry(spec["name"], limit_phrase(spec), status="FAILED", failed=True,
                  note=f"the run failed: {reason}") for spec in specs]


# RUNS

def command_of(config, point, benches, out, jobs):
    return ["signoff", "sim", str(config), *benches, "--corner", point, "--samples", "0",
            "-j", str(jobs), "--out", f"{out}/{point}"]


def simulate(config, point, benches, out, jobs, sources):
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".json", ".log", ".err"):
        (folder / f"{point}{suffix}").unlink(missing_ok=True)
    command = command_of(config, point, benches, out, jobs)
    date = datetime.date.today().isoformat()
    before = digest_of(sources)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
        code, stdout, stderr = done.returncode, done.stdout, done.stderr
    except OSError as error:
        code, stdout, stderr = 127, "", f"cannot start signoff: {error}"
    (folder / f"{point}.log").write_text(stdout)
    (folder / f"{point}.err").write_text(stderr)
    record = {"command": command, "date": date, "exit": code,
              "sources": [before, digest_of(sources)]}
    (folder / f"{point}.json").write_text(json.dumps(record, indent=1) + "\n")


def read_run(out, point, command):
    """The record, output and errors of one run, as simulate left them."""
    folder = Path(out)
    try:
        record = json.loads((folder / f"{point}.json").read_text())
        stdout = (folder / f"{point}.log").read_text()
        stderr = (folder / f"{point}.err").read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise Failed(f"no complete record of the run: {error}")
    if record.get("command") != command or not isinstance(record.get("exit"), int):
        raise Failed("the record is of another command, or has no exit code")
    sources = record.get("sources")
    if not (isinstance(sources, list) and len(sources) == 2 and all(sources)):
        raise Failed("the record does not say which sources the run read")
    return record, stdout, stderr


def assess(specs, benches, point, record, stdout, stderr, folder):
    """Entries and run failures of one point from what the run printed and left in folder."""
    if stderr.strip():
        reason = "signoff wrote to stderr: " + " ".join(stderr.split())[:300]
        return crashed_entries(specs, reason), [reason]
    if not stdout.strip():
        reason = f"signoff sim printed nothing and exited {record['exit']}"
        return crashed_entries(specs, reason), [reason]
    try:
        output = parse_output(stdout, benches, point)
        netlists = read_netlists(folder)
    except Failed as error:
        reason = f"{error} (exit {record['exit']})"
        return crashed_entries(specs, reason), [reason]
    entries = point_entries(specs, output, point, netlists)
    return entries, run_failures(specs, output, benches, record["exit"])


# DOCUMENT

def limit_phrase(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if low is None and high is None:
        return "reported"
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = f"{text} {unit}".strip()
    return text + " (stretch)" if spec.get("stretch") else text


def cell(text):
    return " ".join(str(text).split()).replace("|", "/")


def passives(corner):
    resistors, capacitors = corner.get("res", "nominal"), corner.get("cap", "nominal")
    if resistors == capacitors:
        return resistors
    return f"resistors {resistors}, capacitors {capacitors}"


def render(points, results, config, specs, benches, left_out):
    lines = [f"Generated by scripts/crossings.py. Remake it with `make crossings`, which reruns "
             "every simulation in it.", "", "# Crossing points", ""]
    single = [spec["name"] for spec in specs if spec.get("corners")]
    lines += [
        "The sign-off corners put the slow process at the low supply and -40 C and the fast "
        "process at the high supply and 85 C. The points below cross those ranges the other "
        "way, take the two corners again with their passives swapped, and add the two skewed "
        "processes. We run every "
        "bench listed at the end once at each point with `signoff sim`, nominal with no mismatch "
        "samples, and judge each figure against the limit of its row in the specification. "
        "The circuit column is a hash of the netlists that each run simulated and of the decks, "
        "logic and extraction it read, so runs of one design show the same value.",
        "",
        "| run | point | process | vdd (V) | temperature (C) | passives | vcore (V) | date | "
        "exit | circuit | command |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for number, point in enumerate(points, start=1):
        record = results[point["name"]]["record"]
        date, code, command = ("no record", "", "never ran") if record is None else (
            record["date"], record["exit"], f"`{shlex.join(record['command'])}`")
        lines.append(f"| {number} | {point['name']} | {point['process']} | {point['vdd']:g} | "
                     f"{point['temp']:g} | {passives(point)} | "
                     f"{point.get('params', {}).get('vcore', '')} | {date} | {code} | "
                     f"{results[point['name']].get('circuit', '')} | {command} |")

    every = [entry for result in results.values() for entry in result["entries"]]
    drawn = sorted({entry.netlist for entry in every if entry.netlist not in ("", "schematic")})
    if drawn:
        lines += ["", "The netlist column gives where each figure's cells come from. A row marked "
                  "\"extracted\" simulates the named cells as extracted from their drawn layout, "
                  "beside the schematics of the other cells of its bench. A row marked schematic "
                  "has no drawn cell in its bench."]
    else:
        lines += ["", "Every figure is from the schematic."]
    lines += ["", "Each table names the run of every figure by its number above. A row with several "
              "conditions gives its worst one, or for a reported row its range. A bench that "
              "crashed or printed nothing and a row without a value are written as FAILED."]
    if single:
        lines[-1] += (" The rows " + ", ".join(single) + " are stated at fewer corners in the "
                      "specification, and are judged here at every point against the same limit, "
                      "under their own conditions where they name any.")
    lines += ["", "## Failures", ""]
    failing = [(number, point["name"], entry) for number, point in enumerate(points, start=1)
               for entry in results[point["name"]]["entries"] if entry.failed or entry.missed]
    problems = [(number, point["name"], text) for number, point in enumerate(points, start=1)
                for text in results[point["name"]]["problems"]]
    if not failing and not problems:
        lines.append("Every row with a limit is met at every point, and every run finished.")
    if failing:
        lines += ["| row | point | limit | figure | condition | netlist | status | run |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {entry.row} | {name} | {entry.limit} | {entry.figure} | {entry.where} | "
                  f"{entry.netlist} | {status_cell(entry)} | {number} |"
                  for number, name, entry in failing]
    if problems:
        lines += ["", "These runs failed as a whole:", ""]
        lines += [f"- run {number} ({name}): {cell(text)}" for number, name, text in problems]

    lines += ["", "## Results by point", ""]
    for number, point in enumerate(points, start=1):
        name = point["name"]
        lines += [f"### {name}", "",
                  "| row | limit | figure | condition | netlist | status | run |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {entry.row} | {entry.limit} | {entry.figure} | {entry.where} | "
                  f"{entry.netlist} | {status_cell(entry)} | {number} |"
                  for entry in results[name]["entries"]]
        lines.append("")

    lines += ["## Left out", "", "Every run holds the benches " + ", ".join(benches) + ".", ""]
    lines += [f"- The {name} bench is left out, because {reason}" for name, reason in
              left_out.items()]
    sampled = [spec["name"] for spec in config["spec"]
               if bench_of(spec) in benches and spec.get("samples")]
    if sampled:
        lines.append("- The rows " + ", ".join(sampled) + " are judged over mismatch samples, "
                     "which these runs do not draw.")
    configured = {bench["name"] for bench in config["bench"]}
    benchless = [spec["name"] for spec in config["spec"] if bench_of(spec) not in configured]
    if benchless:
        lines.append("- The rows " + ", ".join(benchless) + " have no bench yet.")
    return "\n".join(lines) + "\n"


def status_cell(entry):
    return f"{entry.status}: {cell(entry.note)}" if entry.note else entry.status


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the crossing points and writes their "
                                                 "table.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, choices=[1, 2, 3])
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args(argv)

    try:
        config, points = load_config(arguments.config, POINTS, arguments.root)
        check_benches(config, BENCHES, LEFT_OUT)
    except Failed as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    specs = judged_specs(config, BENCHES)
    sources = [*SOURCES, *config_files(arguments.config, arguments.root)]

    results = {}
    for point in points:
        name = point["name"]
        if not arguments.no_run:
            print(f"crossings: running {name}", flush=True)
            simulate(arguments.config, name, BENCHES, arguments.out, arguments.jobs, sources)
        command = command_of(arguments.config, name, BENCHES, arguments.out, arguments.jobs)
        try:
            record, stdout, stderr = read_run(arguments.out, name, command)
            entries, problems = assess(specs, BENCHES, name, record, stdout, stderr,
                                       Path(arguments.out) / name)
        except Failed as error:
            record, entries, problems = None, crashed_entries(specs, str(error)), [str(error)]
        circuit = ""
        if record:
            circuit = circuit_of(Path(arguments.out) / name, record["sources"][0])
            if record["sources"][0] != record["sources"][1]:
                problems.append("the sources changed while the run was simulating, so it must "
                                "be run again")
        results[name] = {"record": record, "entries": entries, "problems": problems,
                         "circuit": circuit}
    for name, text in mixed_circuits(results):
        results[name]["problems"].append(text)
    for name in stale_runs(results, digest_of(sources)):
        results[name]["problems"].append("the sources have changed since this run, so its rows "
                                         "may not be those of the configuration; run it again")

    Path(arguments.doc).write_text(render(points, results, config, specs, BENCHES, LEFT_OUT))
    every = [entry for result in results.values() for entry in result["entries"]]
    failed = [entry for entry in every if entry.failed]
    missed = [entry for entry in every if entry.missed and not entry.stretch]
    broken = [name for name, result in results.items() if result["problems"]]
    print(f"crossings: {len(every)} rows at {len(points)} points, {len(missed)} not met, "
          f"{len(failed)} failed, {len(broken)} runs with failures; wrote {arguments.doc}")
    if failed or broken:
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

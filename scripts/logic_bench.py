#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Paths are made absolute without resolving links, so that a copy of the project reads its own build.
ROOT = Path(os.path.abspath(__file__)).parent.parent
RTL = ROOT / "rtl" / "dtr_trim.sv"
RESET_BENCH = ROOT / "tb" / "dtr_trim_reset_tb.sv"
VVP = ROOT / "build" / "logic" / "dtr_trim.vvp"
OSDI = ROOT / "build" / "model" / "dtr_model.osdi"
OUT = ROOT / "build" / "logic_bench"

# SEARCH
PERIOD = 250e-9
START = 12
SETTLE = 12
BITS = 6
CODES = 1 << BITS
TOLERANCE = 0.1  # clocks, on every edge time

# CONVERTER
VDD = 3.3
VREF = 1.8
VLOGIC = 1.8
LOAD = 1e-3
COUT = 200e-12

# STIMULUS
EDGE = 2e-9
CLOCK_DELAY = 100e-9
# Released 54 ns after a falling clock edge, once the rail has moved from the power-up code to 32.
RELEASE = 3.03e-6
STOP = RELEASE + (START - SETTLE + BITS * (SETTLE + 2) + 6) * PERIOD
MAX_STEP = 10e-9

# SWEEP
BEYOND = (0.5, 4.0)  # LSBs past the lowest and highest levels
MARGIN_FLOOR = 0.1e-3  # an offset closer than this to a level can't give a certain answer
UNKNOWN_SPAN = 20e-9  # an output between the logic levels for longer than this is unknown

SIGNALS = ["rst_n", "c5", "c4", "c3", "c2", "c1", "c0", "cmp_clk", "search", "ready"]
CODE_BITS = SIGNALS[1:7]
OUTPUTS = SIGNALS[1:]
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class Failed(Exception):
    pass


# RECORDS

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")
    if not lines:
        raise Failed(f"{path} is empty")

    header, rows = lines[0], lines[1:]
    if header[1:] != list(names):
        raise Failed(f"{path} holds {' '.join(header[1:])}, not {' '.join(names)}")
    if len(rows) < 2:
        raise Failed(f"{path} holds fewer than two rows")
    try:
        table = np.array([[float(token) for token in row] for row in rows])
    except ValueError:
        raise Failed(f"{path} has a row that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise Failed(f"{path} is not a table of {len(names) + 1} numeric columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise Failed(f"{path} has a scale that runs backwards")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def read_levels(path):
    """Static vout - vref at each code, from the DC sweep of the code."""
    sweep, columns = read_table(path, ["applied", "level"])
    if len(sweep) != CODES:
        raise Failed(f"{path} holds {len(sweep)} codes, not {CODES}")
    if np.any(np.abs(columns["applied"] - np.arange(CODES)) > 1e-6):
        raise Failed(f"{path} does not step through the codes 0 to {CODES - 1} in order")
    levels = columns["level"]
    if levels[-1] <= levels[0]:
        raise Failed(f"the rail does not rise from code 0 to code {CODES - 1} in {path}")
    return levels


# IDEAL SEARCH

def ideal_code(levels, offset):
    """Result of a perfect successive approximation against the static levels.

    A decision is high, and clears its bit, where the level is above the offset. For levels that
    rise with the code this is the largest code at or below the offset, or 0 if there is none.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not levels[trial] > offset:
            code = trial
    return code


def trial_codes(final):
    """The code held at each strobe, bit 5 first, of a search that ends at final."""
    return [(final >> (bit + 1) << (bit + 1)) | 1 << bit for bit in reversed(range(BITS))]


def sweep_offsets(levels):
    """Offsets half-way between neighbouring levels, and some past both ends, with notes on any left out."""
    ordered = np.sort(np.asarray(levels, dtype=float))
    lsb = (ordered[-1] - ordered[0]) / (CODES - 1)
    offsets, notes = [], []
    for below, above in zip(ordered[:-1], ordered[1:]):
        if (above - below) / 2 < MARGIN_FLOOR:
            notes.append(f"no offset between the levels {below * 1e3:.4f} and {above * 1e3:.4f} mV, "
                         f"which lie closer than {2 * MARGIN_FLOOR * 1e3:.2g} mV")
            continue
        offsets.append((below + above) / 2)
    ends = [ordered[0] - step * lsb for step in reversed(BEYOND)]
    ends_high = [ordered[-1] + step * lsb for step in BEYOND]
    return ends + offsets + ends_high, notes


# EDGES

def crossings(time, signal, threshold, direction):
    """Interpolated times where signal crosses threshold rising (+1) or falling (-1)."""
    level = signal - threshold
    above = level > 0
    if direction > 0:
        index = np.nonzero(above[1:] & ~above[:-1])[0]
    else:
        index = np.nonzero(~above[1:] & above[:-1])[0]
    before, after = level[index], level[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def pulses(time, signal, since):
    """(rise, fall) of every high pulse that starts after since; fall is None for a pulse left high."""
    rises = crossings(time, signal, VLOGIC / 2, +1)
    falls = crossings(time, signal, VLOGIC / 2, -1)
    found = []
    for rise in rises[rises > since]:
        later = falls[falls > rise]
        found.append((rise, later[0] if len(later) else None))
    return found


def code_at(columns, time, at):
    bits = [np.interp(at, time, columns[name]) > VLOGIC / 2 for name in CODE_BITS]
    return sum(int(bit) << (BITS - 1 - index) for index, bit in enumerate(bits))


def unknown_spans(time, signal, since):
    """Spans after since in which signal stays between a quarter and three quarters of the level."""
    inside = (signal > VLOGIC / 4) & (signal < 3 * VLOGIC / 4) & (time > since)
    spans = []
    index = 0
    while index < len(time):
        if not inside[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(time) and inside[end + 1]:
            end += 1
        begin_time = time[index - 1] if index > 0 else time[index]
        end_time = time[end + 1] if end + 1 < len(time) else time[end]
        if end_time - begin_time > UNKNOWN_SPAN:
            spans.append((begin_time, end_time))
        index = end + 1
    return spans


# CHECKS

def check_search(time, columns, final, period=PERIOD):
    """Failed checks of one search record, as (check, reason), against the ideal final code."""
    releases = crossings(time, columns["rst_n"], VLOGIC / 2, +1)
    if len(releases) != 1:
        raise Failed(f"rst_n rises {len(releases)} times, not once")
    release = releases[0]
    since = release - 0.5 * period
    tolerance = TOLERANCE * period
    failures = []

    # STROBES
    # Pulses of another width fail here alone, and the later checks take the strobes of one clock.
    pulses_found = pulses(time, columns["cmp_clk"], since)
    strobes = [(rise, fall) for rise, fall in pulses_found
               if fall is not None and abs(fall - rise - period) <= tolerance]
    if len(pulses_found) != BITS or len(strobes) != BITS:
        failures.append(("strobes", f"{len(pulses_found)} cmp_clk pulses, {len(strobes)} of them "
                                    "one clock wide"))

    # STROBE TIMES
    if strobes:
        first = (strobes[0][0] - release) / period
        if not START - 0.5 - TOLERANCE < first <= START + 0.5 + TOLERANCE:
            failures.append(("timing", f"first strobe {first:.3g} clocks after release, "
                                       f"not {START - 0.5:g} to {START + 0.5:g}"))
        spacing = [(later[0] - earlier[0]) / period for earlier, later in zip(strobes, strobes[1:])]
        off = [value for value in spacing if abs(value - (SETTLE + 2)) > TOLERANCE]
        if off:
            failures.append(("timing", "strobes " + ", ".join(f"{value:.3g}" for value in off)
                             + f" clocks apart, not {SETTLE + 2}"))

    # TRIAL CODES
    decisions = [fall + 0.5 * period for _, fall in strobes]
    held = [code_at(columns, time, rise + 0.5 * period) for rise, _ in strobes[:BITS]]
    expected = trial_codes(final)[:len(held)]
    if held != expected:
        failures.append(("trials", f"codes {held} at the strobes, not {expected}"))
    for name in CODE_BITS:
        for direction in (+1, -1):
            for edge in crossings(time, columns[name], VLOGIC / 2, direction):
                if edge > since and not any(abs(edge - decision) <= tolerance for decision in decisions):
                    failures.append(("trials", f"{name} switches at {edge * 1e6:.4f} us, "
                                               "away from every decision"))

    # FINAL CODE
    code = code_at(columns, time, time[-1])
    if code != final:
        failures.append(("code", f"final code {code}, not {final}"))

    # READY
    ready_rises = crossings(time, columns["ready"], VLOGIC / 2, +1)
    ready_rises = ready_rises[ready_rises > since]
    ready_falls = crossings(time, columns["ready"], VLOGIC / 2, -1)
    ready_falls = ready_falls[ready_falls > since]
    ready_before = np.interp(since, time, columns["ready"]) > VLOGIC / 2
    if ready_before or len(ready_rises) != 1 or len(ready_falls):
        failures.append(("ready", f"{len(ready_rises)} rises and {len(ready_falls)} falls after "
                                  f"release, {'high' if ready_before else 'low'} before"))
    elif len(decisions) != BITS or abs(ready_rises[0] - decisions[-1]) > tolerance:
        failures.append(("ready", f"rises at {ready_rises[0] * 1e6:.4f} us, not with the "
                                  f"decision of bit 0 after {BITS} strobes"))

    # SEARCH
    search_rises = crossings(time, columns["search"], VLOGIC / 2, +1)
    search_rises = search_rises[search_rises > since]
    search_falls = crossings(time, columns["search"], VLOGIC / 2, -1)
    search_falls = search_falls[search_falls > since]
    ends = ready_rises[:1]
    if np.interp(since, time, columns["search"]) > VLOGIC / 2:
        failures.append(("search", "high before release"))
    elif len(search_rises) != 1 or abs(search_rises[0] - release) > tolerance:
        failures.append(("search", f"{len(search_rises)} rises after release, not one at release"))
    elif len(search_falls) != len(ends) or any(abs(fall - end) > tolerance
                                               for fall, end in zip(search_falls, ends)):
        failures.append(("search", f"{len(search_falls)} falls, not one with ready"
                                   if len(ends) else f"{len(search_falls)} falls before the end"))

    # UNKNOWN OUTPUTS
    for name in OUTPUTS:
        for begin, end in unknown_spans(time, columns[name], since):
            failures.append(("unknown", f"{name} between the levels from {begin * 1e6:.4f} "
                                        f"to {end * 1e6:.4f} us"))
    return failures


def count_failures(failures):
    """Failed checks: each check of a run counts once, however many reasons it gives."""
    return len({check for check, _ in failures})


# RESET TEST

def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise Failed(f"cannot run {command[0]}: {error}")


def parse_reset_log(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(resets|samples|clocks|unknowns|readies|final_code) (-?\d+)", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    missing = [name for name in ("resets", "samples", "clocks", "unknowns") if name not in values]
    if missing:
        raise Failed("the reset test printed no " + ", ".join(missing))
    if values["resets"] != 2:
        raise Failed(f"the reset test asserted rst_n {values['resets']} times, not twice")
    if values["samples"] < 2 * values["clocks"]:
        raise Failed(f"the reset test took {values['samples']} samples over {values['clocks']} clocks")
    return values


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "dtr_trim_reset_tb.vvp"
    binary.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(RESET_BENCH)], folder)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise Failed(f"iverilog failed on the reset test (exit {compiled.returncode}), "
                     f"see {folder / 'iverilog.log'}")
    ran = run(["vvp", "-n", str(binary)], folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise Failed(f"vvp failed on the reset test (exit {ran.returncode}), see {folder / 'vvp.log'}")
    return parse_reset_log(ran.stdout)


# DECKS

def common_lines(osdi):
    return [
        ".model dtr_model dtr_model",
        f"vdd vdd 0 {VDD}",
        f"vref vref 0 {VREF}",
        "n1 vdd 0 vref vout gate c5 c4 c3 c2 c1 c0 dtr_model",
        f"cout vout 0 {COUT:g}",
        f"iload vout 0 {LOAD:g}",
    ], [
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
    ]


def levels_deck(osdi):
    circuit, control = common_lines(osdi)
    sources = [f"vc{bit} c{bit} 0 0" for bit in reversed(range(BITS))]
    steps = []
    for bit in reversed(range(BITS)):
        steps.append(f"  let high = {VLOGIC} * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))")
        steps.append(f"  alter vc{bit} dc = $&high")
    return "\n".join([
        "logic bench, static rail at every trim code",
        *circuit,
        "",
        "* CODE BITS",
        *sources,
        "",
        *control,
        "",
        "* OPERATING POINTS",
        "* One op for each code. A DC sweep of the code through B-sources gave each code the rail",
        "* of the code before it.",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "let code = 0",
        f"while code < {CODES}",
        *steps,
        "  op",
        "  let applied = " + " + ".join(f"{1 << bit} * v(c{bit}) / {VLOGIC}" for bit in reversed(range(BITS))),
        "  let level = v(vout) - v(vref)",
        "  wrdata levels.txt applied level",
        "  unset wr_vecnames",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


def search_deck(osdi, vvp, offset):
    circuit, control = common_lines(osdi)
    high_time = PERIOD / 2 - EDGE
    return "\n".join([
        f"logic bench, trim search with a comparator offset of {offset * 1e3:+.4f} mV",
        *circuit,
        "",
        "* CLOCK AND RESET",
        f"vclk clk 0 pulse(0 {VLOGIC} {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} {high_time:g} {PERIOD:g})",
        f"vrst rst_n 0 pwl(0 0 {RELEASE - EDGE / 2:g} 0 {RELEASE + EDGE / 2:g} {VLOGIC})",
        "",
        "* BRIDGES AND LOGIC",
        "* Each input bridge has one threshold, because a level between two thresholds reaches",
        "* the Verilog as x, and 0 to x and x to 1 each count as a clock edge.",
        "ain [%v(clk) %v(rst_n)] [clk_d rst_n_d] level_in",
        f".model level_in adc_bridge in_low={VLOGIC / 2} in_high={VLOGIC / 2} rise_delay=100p fall_delay=100p",
        "acmp [%vd(vout vref)] [cmp_d] comparator",
        f".model comparator adc_bridge in_low={offset:.9e} in_high={offset:.9e} rise_delay=100p fall_delay=100p",
        "acore [clk_d rst_n_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d cmp_clk_d search_d ready_d] trim_logic",
        f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p',
        "aout [c5_d c4_d c3_d c2_d c1_d c0_d cmp_clk_d search_d ready_d]",
        "+ [c5 c4 c3 c2 c1 c0 cmp_clk search ready] level_out",
        f".model level_out dac_bridge out_low=0 out_high={VLOGIC} out_undef={VLOGIC / 2} "
        f"t_rise={EDGE:g} t_fall={EDGE:g}",
        "",
        *control,
        "save " + " ".join(SIGNALS),
        f"tran 5n {STOP:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata search.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    """Runs one deck in its own folder; any error voids the run."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = run(["ngspice", "-b", deck.name], folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise Failed(f"ngspice failed on {deck}: {reason}")


def search_runs(folder, osdi, vvp):
    """Failed checks over the whole sweep, and a line for each."""
    for path, what in ((vvp, "the compiled logic (make logic)"), (osdi, "the compiled model (make model)")):
        if not path.is_file():
            raise Failed(f"{path} is missing: {what}")

    for old in (folder / "levels" / "levels.txt", *folder.glob("search_*/search.txt")):
        old.unlink(missing_ok=True)
    simulate(folder / "levels", "levels", levels_deck(osdi))
    levels = read_levels(folder / "levels" / "levels.txt")
    offsets, notes = sweep_offsets(levels)

    total, lines = 0, list(notes)
    for index, offset in enumerate(offsets):
        run = folder / f"search_{index:02d}"
        simulate(run, "search", search_deck(osdi, vvp, offset))
        time, columns = read_table(run / "search.txt", SIGNALS)
        if time[-1] < STOP * (1 - 1e-6):
            raise Failed(f"{run / 'search.txt'} ends at {time[-1] * 1e6:.4g} us, before {STOP * 1e6:.4g} us")
        final = ideal_code(levels, offset)
        failures = check_search(time, columns, final)
        total += count_failures(failures)
        for check, reason in failures:
            lines.append(f"offset {offset * 1e3:+.4f} mV, code {final}: {check}: {reason}")
    return total, len(offsets), lines


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of the trim logic in Icarus, and its "
                                                 "search around the converter model through d_cosim.")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic_bench)")
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--vvp", default=str(VVP))
    arguments = parser.parse_args(argv)
    out = Path(os.path.abspath(arguments.out or os.environ.get("SIGNOFF_DIR") or OUT))
    status = 0

    try:
        reset = reset_test(out / "reset")
        print(f"unknowns = {reset['unknowns']}")
        print(f"logic_bench: reset test took {reset['samples']} samples over {reset['resets']} resets, "
              f"final code {reset.get('final_code')}", file=sys.stderr)
    except Failed as error:
        print("unknowns = failed")
        print(f"logic_bench: {error}", file=sys.stderr)
        status = 1

    try:
        failures, runs, lines = search_runs(out, Path(os.path.abspath(arguments.osdi)),
                                            Path(os.path.abspath(arguments.vvp)))
        print(f"failures = {failures}")
        print(f"logic_bench: {runs} searches around the model", file=sys.stderr)
        for line in lines:
            print(f"logic_bench: {line}", file=sys.stderr)
    except Failed as error:
        print("failures = failed")
        print(f"logic_bench: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import sys

import numpy as np

FIGURES = ["strobes", "untrimmed_mv", "residual_lsb", "settle_us"]
COLUMNS = 10  # wrdata writes a time column before each of the five vectors
BAND = 15e-3
FINAL_WINDOW = 0.5e-6
FLOOR = 20e-6  # below this the two differences are the rail's ripple, not its settling
LEAD = 0.1  # clocks before the strobe edge, ahead of the kick that the strobe itself gives the rail
SETTLING = 0.95  # largest ratio of two successive moves that counts as a settle, not a slew


class Failed(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failed(f"cannot read {path}: {error}")

    # optional header from wr_vecnames
    if lines and not any(is_number(token) for token in lines[0]):
        lines = lines[1:]
    if len(lines) < 3:
        raise Failed(f"{path} holds no table")

    try:
        table = np.array([[float(token) for token in row] for row in lines])
    except ValueError:
        raise Failed(f"{path} has a row that is not numbers")
    if table.ndim != 2 or table.shape[1] != COLUMNS or not np.all(np.isfinite(table)):
        raise Failed(f"{path} is not a table of {COLUMNS} numeric columns")

    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]) or np.any(np.diff(time) < 0):
        raise Failed(f"{path} has time columns that disagree or run backwards")
    vout, vref, en, cmp_clk, ready = table[:, 1::2].T
    return time, vout, vref, en, cmp_clk, ready


def is_number(token):
    try:
        float(token)
        return True
    except ValueError:
        return False


def crossings(time, signal, direction):
    """Interpolated times where signal crosses zero going up (+1) or down (-1)."""
    above = signal > 0
    if direction > 0:
        index = np.nonzero(above[1:] & ~above[:-1])[0]
    else:
        index = np.nonzero(~above[1:] & above[:-1])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def find_strobes(time, vout, cmp_clk, period):
    level = cmp_clk - vout / 2
    rises = crossings(time, level, +1)
    falls = crossings(time, level, -1)
    strobes = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and abs(later[0] - rise - period) <= 0.1 * period:
            strobes.append(rise)
    return strobes


def residual(time, vout, strobe, period):
    """Distance from the settled target at one strobe, signed as vout minus target. The rail is read
    at three points 4 clocks apart; where its motion there is no geometric settle (a slow hump
    from the tail's own settling), the three points are taken again 2 clocks apart."""
    sample = strobe - LEAD * period
    if sample - 8 * period < time[0]:
        raise Failed(f"the record starts less than 8 clocks before the strobe at {strobe:.4g} s")
    for spacing in (4, 2):
        early, middle, late = np.interp([sample - 2 * spacing * period, sample - spacing * period, sample],
                                        time, vout)
        first, second = middle - early, late - middle
        if max(abs(first), abs(second)) < FLOOR:
            return second
        if first == 0:
            raise Failed(f"the rail starts to move just before the strobe at {strobe:.4g} s")
        ratio = second / first
        if ratio < 0:
            return second
        if ratio < SETTLING:
            return -second * ratio / (1 - ratio)
    raise Failed(f"the rail is not settling at the strobe at {strobe:.4g} s (ratio {ratio:.3g})")


def settle_time(time, vout, en, ready):
    en_edges = crossings(time, en - en.max() / 2, +1)
    if not len(en_edges):
        raise Failed("en never rises")
    start = en_edges[0]

    window = time >= time[-1] - FINAL_WINDOW
    if time[-1] - time[0] < FINAL_WINDOW or window.sum() < 2:
        raise Failed("the record is too short for the final value")
    final = np.trapezoid(vout[window], time[window]) / (time[window][-1] - time[window][0])

    # The last rise counts: the output buffers wake with the rail and may show a bump on ready.
    ready_edges = crossings(time, ready - final / 2, +1)
    ready_edges = ready_edges[ready_edges > start]
    if not len(ready_edges) or ready[-1] < final / 2:
        raise Failed("ready does not rise and stay high after en")

    # last sample outside the band, then the band edge after it
    outside = np.nonzero(np.abs(vout - final) > BAND)[0]
    quiet = start
    if len(outside):
        last = outside[-1]
        if last + 1 < len(time):
            error = np.abs(vout[last:last + 2] - final) - BAND
            quiet = time[last] + (time[last + 1] - time[last]) * error[0] / (error[0] - error[1])
        else:
            quiet = time[last]
    return (max(ready_edges[-1], quiet) - start) * 1e6


def measure(path, period):
    """Figures and problems. A record that can't be read raises Failed; a figure that can't be found stays None."""
    figures = dict.fromkeys(FIGURES)
    problems = []
    time, vout, vref, en, cmp_clk, ready = load(path)

    strobes = find_strobes(time, vout, cmp_clk, period)
    figures["strobes"] = len(strobes)
    if strobes:
        figures["untrimmed_mv"] = (np.interp(strobes[0], time, vout - vref)) * 1e3
    else:
        problems.append("no strobe for untrimmed_mv")

    try:
        if len(strobes) < 6:
            raise Failed(f"only {len(strobes)} strobes of one clock")
        signed = [residual(time, vout, strobe, period) for strobe in strobes]
        values = np.interp(np.array(strobes[:2]) - LEAD * period, time, vout)
        lsb = abs((values[1] - signed[1]) - (values[0] - signed[0])) / 16
        if not 0.2e-3 <= lsb <= 5e-3:
            raise Failed(f"LSB of {lsb * 1e3:.3g} mV is out of 0.2 to 5 mV")
        figures["residual_lsb"] = max(abs(value) for value in signed) / lsb
    except Failed as error:
        problems.append(str(error))

    try:
        figures["settle_us"] = settle_time(time, vout, en, ready)
    except Failed as error:
        problems.append(str(error))
    return figures, problems


def main():
    parser = argparse.ArgumentParser(
        description="Wake-up figures from a wrdata record of vout, vref, en, cmp_clk and ready.")
    parser.add_argument("record")
    parser.add_argument("--clock-ns", type=float, required=True)
    arguments = parser.parse_args()

    # A figure that can't be found is printed as failed, which voids that figure alone.
    # A record that can't be read voids the run, so the exit status says so.
    try:
        figures, problems = measure(arguments.record, arguments.clock_ns * 1e-9)
        status = 0
    except Failed as error:
        figures, problems, status = dict.fromkeys(FIGURES), [str(error)], 1
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    for problem in problems:
        print(f"wake_measure: {problem}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())

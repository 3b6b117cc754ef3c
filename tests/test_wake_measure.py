import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wake_measure.py"
CASES = ROOT / "tests" / "cases"

# RECORD MODEL
PERIOD = 250e-9
VREF = 1.8
EN_HIGH = 3.3
EN_TIME = 1.0e-6
RELEASE = EN_TIME + 5.0e-6
RAMP_END = RELEASE - 0.5e-6
EDGE = 5e-9
STEP = 2e-9


def edge(time, at, width=EDGE):
    """0 to 1 in the given width, crossing one half at the given time."""
    return np.clip((time - at) / width + 0.5, 0.0, 1.0)


class Wake:
    """A search record with one time constant for each trial, as the wake bench would write it."""

    def __init__(self, untrimmed=12e-3, lsb=1.35e-3, taus=(0.4e-6,) * 7, ringing=None,
                 slewing=None, bump=None, tail=3e-6):
        self.lsb = lsb
        self.untrimmed = untrimmed
        self.taus = taus
        self.ringing = ringing
        self.slewing = slewing
        self.bump = bump

        # trial and strobe times of the logic, from rst_n release
        self.decisions = [RELEASE + (10 + 14 * k) * PERIOD for k in range(6)]
        self.strobes = [RELEASE + 8.5 * PERIOD] + [RELEASE + (22.5 + 14 * k) * PERIOD for k in range(5)]
        self.starts = [RAMP_END] + self.decisions

        # successive approximation against the modelled rail
        code = 32
        self.targets = []
        for bit in range(5, -1, -1):
            self.targets.append(self.level(code))
            if self.level(code) > VREF:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
        self.targets.append(self.level(code))
        self.final_code = code
        self.end = self.decisions[-1] + tail

    def level(self, code):
        return VREF + self.untrimmed + (code - 32) * self.lsb

    def segment(self, index, since, start):
        target, tau = self.targets[index], self.taus[index]
        if index == self.slewing:
            return start + 2e3 * since
        if index == self.ringing:
            return target + (start - target) * np.exp(-since / tau) * np.cos(math.pi * since / (4 * PERIOD))
        return target + (start - target) * np.exp(-since / tau)

    def vout(self, time):
        time = np.asarray(time, dtype=float)
        start = self.targets[0] - 20e-3
        value = np.where(time < EN_TIME, 0.0, start * np.clip((time - EN_TIME) / (RAMP_END - EN_TIME), 0, 1))
        finishes = self.starts[1:] + [np.inf]
        for index, (begin, finish) in enumerate(zip(self.starts, finishes)):
            inside = (time >= begin) & (time < finish)
            value = np.where(inside, self.segment(index, time - begin, start), value)
            start = float(self.segment(index, finish - begin, start)) if finish < np.inf else start
        if self.bump:
            at, amplitude, tau = self.bump
            value = value + np.where(time >= at, amplitude * np.exp(-(np.maximum(time, at) - at) / tau), 0.0)
        return value

    def write(self, path, strobes=None, glitches=(), en=True, en_edge=EDGE, header=False):
        time = np.arange(0.0, self.end, STEP)
        vout = self.vout(time)
        pulse = np.zeros_like(time)
        for strobe in self.strobes if strobes is None else strobes:
            pulse += edge(time, strobe) - edge(time, strobe + PERIOD)
        for at, width in glitches:
            pulse += edge(time, at) - edge(time, at + width)
        columns = [vout, np.full_like(time, VREF), EN_HIGH * edge(time, EN_TIME, en_edge) * en,
                   vout * pulse, vout * edge(time, self.decisions[-1])]
        table = np.column_stack([item for column in columns for item in (time, column)])
        with open(path, "w") as handle:
            if header:
                handle.write(" ".join(f"time {name}" for name in ("vout", "vref", "en", "cmp_clk", "ready")) + "\n")
            np.savetxt(handle, table, fmt="%.10e")
        return path

    # known answers
    def errors(self):
        """Distance from the target where the comparator samples, a tenth of a clock before each strobe."""
        return [float(self.vout(strobe - 0.1 * PERIOD)) - target for strobe, target in zip(self.strobes, self.targets)]

    def residual_lsb(self):
        return max(abs(error) for error in self.errors()) / self.lsb

    def untrimmed_mv(self):
        return (float(self.vout(self.strobes[0])) - VREF) * 1e3


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--clock-ns", "250"],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value if value == "failed" else float(value)
    return result, figures


# NORMAL RECORDS
def test_settled_search(tmp_path):
    wake = Wake()
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["strobes"] == 6
    assert figures["untrimmed_mv"] == pytest.approx(wake.untrimmed_mv(), abs=0.01)
    assert figures["untrimmed_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["residual_lsb"] == pytest.approx(wake.residual_lsb(), rel=0.01, abs=1e-3)
    assert figures["settle_us"] == pytest.approx((wake.decisions[-1] - EN_TIME) * 1e6, abs=0.01)


def test_residual_known_to_one_percent(tmp_path):
    # slow trials, so every strobe sees a residual of about one LSB
    wake = Wake(untrimmed=-9e-3, taus=(1.2e-6,) * 7)
    assert 0.5 < wake.residual_lsb() < 2
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["untrimmed_mv"] == pytest.approx(wake.untrimmed_mv(), abs=0.01)
    assert figures["untrimmed_mv"] < -8
    assert figures["residual_lsb"] == pytest.approx(wake.residual_lsb(), rel=0.01)


def test_header_line_is_read(tmp_path):
    wake = Wake(taus=(1.2e-6,) * 7)
    result, figures = run(wake.write(tmp_path / "wake.txt", header=True))
    assert result.returncode == 0, result.stderr
    assert figures["residual_lsb"] == pytest.approx(wake.residual_lsb(), rel=0.01)


def test_glitch_is_not_a_strobe(tmp_path):
    wake = Wake()
    glitch = [(wake.strobes[2] + 3 * PERIOD, 30e-9)]
    result, figures = run(wake.write(tmp_path / "wake.txt", glitches=glitch))
    assert result.returncode == 0, result.stderr
    assert figures["strobes"] == 6


def test_split_strobe_fails(tmp_path):
    # an unknown value inside a strobe splits it into two short pulses
    wake = Wake()
    strobes = wake.strobes[:3] + wake.strobes[4:]
    split = [(wake.strobes[3], 100e-9), (wake.strobes[3] + 150e-9, 100e-9)]
    result, figures = run(wake.write(tmp_path / "wake.txt", strobes=strobes, glitches=split))
    assert result.returncode == 0
    assert result.stderr.strip()
    assert figures["strobes"] == 5
    assert figures["residual_lsb"] == "failed"


# WORST CASES
@pytest.mark.parametrize("slow", [1, 5])
def test_worst_residual_in_either_order(tmp_path, slow):
    taus = [0.4e-6] * 7
    taus[slow] = 1.5e-6
    wake = Wake(taus=tuple(taus))
    errors = [abs(error) for error in wake.errors()]
    assert max(range(6), key=errors.__getitem__) == slow
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["residual_lsb"] == pytest.approx(wake.residual_lsb(), rel=0.01)


def test_ringing_takes_the_last_step(tmp_path):
    wake = Wake(ringing=3, taus=(0.4e-6, 0.4e-6, 0.4e-6, 1.0e-6, 0.4e-6, 0.4e-6, 0.4e-6))
    sample = wake.strobes[3] - 0.1 * PERIOD
    step = float(wake.vout(sample) - wake.vout(sample - 4 * PERIOD))
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["residual_lsb"] == pytest.approx(abs(step) / wake.lsb, rel=0.01)
    assert abs(step) > 2 * abs(wake.errors()[3])


def test_settle_set_by_the_rail(tmp_path):
    bump_time = 1e-6
    wake = Wake(tail=6e-6)
    wake.bump = (wake.decisions[-1] + bump_time, -50e-3, 0.5e-6)
    quiet = wake.decisions[-1] + bump_time + 0.5e-6 * math.log(50 / 15)
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx((quiet - EN_TIME) * 1e6, abs=0.01)


def test_settle_set_by_ready(tmp_path):
    # the rail leaves the band after the bit-1 decision and is back long before ready
    wake = Wake(tail=6e-6)
    wake.bump = (wake.decisions[4], -50e-3, 0.1e-6)
    result, figures = run(wake.write(tmp_path / "wake.txt", en_edge=200e-9))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx((wake.decisions[-1] - EN_TIME) * 1e6, abs=0.01)


# FAILED MEASUREMENTS
def assert_failed(result, figures, names, unreadable=False):
    assert (result.returncode != 0) == unreadable
    assert result.stderr.strip()
    for name in names:
        assert figures[name] == "failed"


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.txt")
    assert_failed(result, figures, ["strobes", "untrimmed_mv", "residual_lsb", "settle_us"], unreadable=True)


@pytest.mark.parametrize("case", ["wake_empty.txt", "wake_garbled.txt", "wake_columns.txt"])
def test_bad_table(case):
    result, figures = run(CASES / case)
    assert_failed(result, figures, ["strobes", "untrimmed_mv", "residual_lsb", "settle_us"], unreadable=True)


def test_no_en_edge(tmp_path):
    wake = Wake()
    result, figures = run(wake.write(tmp_path / "wake.txt", en=False))
    assert_failed(result, figures, ["settle_us"])
    assert figures["strobes"] == 6


def test_five_strobes(tmp_path):
    wake = Wake()
    result, figures = run(wake.write(tmp_path / "wake.txt", strobes=wake.strobes[:5]))
    assert_failed(result, figures, ["residual_lsb"])
    assert figures["strobes"] == 5


def test_slewing_rail(tmp_path):
    wake = Wake(slewing=2)
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert_failed(result, figures, ["residual_lsb"])


def test_lsb_out_of_range(tmp_path):
    wake = Wake(lsb=0.1e-3, untrimmed=1e-3)
    result, figures = run(wake.write(tmp_path / "wake.txt"))
    assert_failed(result, figures, ["residual_lsb"])


# RECORDS FROM THE CONVERTER
def test_settled_rail_with_ripple(tmp_path):
    wake = Wake(taus=(0.05e-6,) * 7)
    path = wake.write(tmp_path / "wake.dat")
    table = np.loadtxt(path)
    table[:, 1] += 5e-6 * np.sin(2 * math.pi * table[:, 0] / (3 * PERIOD))
    np.savetxt(path, table, fmt="%.10e")
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["residual_lsb"] < 0.02


def test_slow_hump_before_the_first_strobe(tmp_path):
    # The rail rises and falls back slowly around the first trial, as the tail settles at full
    # load: over 4-clock spacings its motion speeds up, over 2-clock spacings it settles.
    wake = Wake(taus=(0.05e-6,) * 7)
    path = wake.write(tmp_path / "wake.dat")
    table = np.loadtxt(path)
    sample = wake.strobes[0] - 0.1 * PERIOD
    start = sample - 2.3e-6
    since = np.maximum(table[:, 0] - start, 0)
    hump = 1e-3 * (np.exp(-since / 1.5e-6) - np.exp(-since / 0.3e-6))
    table[:, 1] += hump
    np.savetxt(path, table, fmt="%.10e")
    truth = 1e-3 * (math.exp(-2.3 / 1.5) - math.exp(-2.3 / 0.3)) / wake.lsb
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert truth <= figures["residual_lsb"] <= 1.5 * truth


def test_ready_bump_while_the_rail_rises(tmp_path):
    wake = Wake()
    path = wake.write(tmp_path / "wake.dat")
    table = np.loadtxt(path)
    rising = (table[:, 0] > EN_TIME + 1e-6) & (table[:, 0] < EN_TIME + 2e-6)
    table[rising, 9] = 0.6 * table[rising, 1] + 0.2
    np.savetxt(path, table, fmt="%.10e")
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx((wake.decisions[-1] - EN_TIME) * 1e6, abs=0.01)

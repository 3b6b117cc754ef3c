import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import Failed  # noqa: E402

# RECORD MODEL
# The search's own figures, written out here so that a slip in the script's copy shows.
PERIOD = 250e-9
START = 12
SETTLE = 12
BITS = 6
CODES = 64
VLOGIC = 1.8
RELEASE = 3.03e-6
CLOCK = 101e-9  # first rising clock edge
STEP = 2.5e-9
STOP = RELEASE + 90 * PERIOD
LSB = 1.3e-3


def linear_levels(lsb=LSB, skew=-1.0e-3):
    return skew + lsb * (np.arange(CODES) - 32)


class Search:
    """Edge times of one search as the logic makes them, which each test may move or drop."""

    def __init__(self, final=41):
        first = CLOCK + np.ceil((RELEASE - CLOCK) / PERIOD) * PERIOD
        self.release = RELEASE
        self.rises = [first + (START - 0.5 + k * (SETTLE + 2)) * PERIOD for k in range(BITS)]
        self.widths = [PERIOD] * BITS
        self.final = final
        self.codes = logic_bench.trial_codes(final)[1:] + [final]
        self.search_rise = RELEASE
        self.extra = {}  # name: list of (time, level)

    def decisions(self):
        return [rise + width + 0.5 * PERIOD for rise, width in zip(self.rises, self.widths)]

    def ready_rise(self):
        return self.decisions()[-1] if len(self.rises) == BITS else None

    def columns(self):
        time = np.arange(0.0, STOP, STEP)
        changes = {name: [] for name in logic_bench.SIGNALS}
        changes["rst_n"].append((self.release, 1))
        for rise, width in zip(self.rises, self.widths):
            changes["cmp_clk"] += [(rise, 1), (rise + width, 0)]
        code = 32
        for decision, new in zip(self.decisions(), self.codes):
            for index, name in enumerate(logic_bench.CODE_BITS):
                bit = 1 << (BITS - 1 - index)
                if (code ^ new) & bit:
                    changes[name].append((decision, int(bool(new & bit))))
            code = new
        ready = self.ready_rise()
        if ready is not None:
            changes["ready"].append((ready, 1))
        if self.search_rise is not None:
            changes["search"].append((self.search_rise, 1))
            if ready is not None:
                changes["search"].append((ready, 0))
        for name, extra in self.extra.items():
            changes[name] += extra

        columns = {}
        for name in logic_bench.SIGNALS:
            start = 1 if name == "c5" else 0
            columns[name] = render(time, start, sorted(changes[name]))
        return time, columns

    def check(self, final=None):
        time, columns = self.columns()
        return logic_bench.check_search(time, columns, self.final if final is None else final)


def render(time, start, changes):
    """Levels with 2 ns ramps that cross the threshold at each change time; a level between 0 and 1 is unknown."""
    value = np.full_like(time, start * VLOGIC)
    level = start
    for at, new in changes:
        ramp = np.clip((time - at) / 2e-9 + 0.5, 0.0, 1.0)
        value += (new - level) * VLOGIC * ramp
        level = new
    return value


def checks(failures):
    return sorted({check for check, _ in failures})


# IDEAL SEARCH
def test_ideal_code_at_midpoints():
    levels = linear_levels()
    for code in range(CODES - 1):
        offset = (levels[code] + levels[code + 1]) / 2
        assert logic_bench.ideal_code(levels, offset) == code
    assert logic_bench.ideal_code(levels, levels[-1] + LSB / 2) == CODES - 1


def test_ideal_code_known_answer():
    # code 40 lies 8 LSBs above code 32; a factor of 2 in the LSB or a swapped sign moves it far
    levels = linear_levels(skew=0.0)
    assert logic_bench.ideal_code(levels, 8.3 * LSB) == 40
    assert logic_bench.ideal_code(levels, -8.3 * LSB) == 23


def test_ideal_code_past_the_ends():
    levels = linear_levels()
    assert logic_bench.ideal_code(levels, levels[0] - 5e-3) == 0
    assert logic_bench.ideal_code(levels, levels[-1] + 5e-3) == CODES - 1


def test_level_equal_to_offset_keeps_the_bit():
    levels = linear_levels(skew=0.0)
    assert logic_bench.ideal_code(levels, 0.0) == 32
    assert logic_bench.ideal_code(levels, -1e-9) == 31


def test_ideal_code_follows_the_binary_search():
    # code 32 reads high, so the search never reaches the low level at code 40
    levels = linear_levels(skew=0.0)
    levels[40] = -20e-3
    assert logic_bench.ideal_code(levels, -5e-3) == 28


def test_trial_codes():
    assert logic_bench.trial_codes(41) == [32, 48, 40, 44, 42, 41]
    assert logic_bench.trial_codes(0) == [32, 16, 8, 4, 2, 1]
    assert logic_bench.trial_codes(63) == [32, 48, 56, 60, 62, 63]


def test_sweep_covers_every_code_and_both_ends():
    levels = linear_levels()
    offsets, notes = logic_bench.sweep_offsets(levels)
    assert not notes
    codes = [logic_bench.ideal_code(levels, offset) for offset in offsets]
    assert codes == [0, 0] + list(range(CODES - 1)) + [CODES - 1, CODES - 1]
    assert offsets[0] == pytest.approx(levels[0] - 4 * LSB)
    assert offsets[-1] == pytest.approx(levels[-1] + 4 * LSB)


def test_sweep_leaves_out_a_point_between_equal_levels():
    levels = linear_levels()
    levels[1] = levels[0]
    offsets, notes = logic_bench.sweep_offsets(levels)
    assert len(notes) == 1 and "no offset between" in notes[0]
    assert len(offsets) == CODES - 2 + 4


# EDGES
def test_crossings_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert logic_bench.crossings(time, signal, 0.9, +1) == pytest.approx([0.5])
    assert logic_bench.crossings(time, signal, 0.9, -1) == pytest.approx([2.5])


def test_pulse_left_high():
    time = np.arange(0.0, 10.0)
    signal = np.where(time >= 6, VLOGIC, 0.0)
    assert logic_bench.pulses(time, signal, 0.0) == [(pytest.approx(5.5), None)]


# SEARCH RECORDS
def test_clean_search_passes():
    assert Search().check() == []


@pytest.mark.parametrize("final", [0, 31, 32, 63])
def test_clean_search_at_the_ends(final):
    assert Search(final).check() == []


def test_wrong_final_code():
    # records judged against a neighbouring ideal code, in both directions; 40 and 41 share
    # their trial codes, 41 and 42 differ in the last one
    assert checks(Search(41).check(final=40)) == ["code"]
    assert checks(Search(40).check(final=41)) == ["code"]
    assert checks(Search(41).check(final=42)) == ["code", "trials"]
    assert checks(Search(42).check(final=41)) == ["code", "trials"]


def test_wrong_bit_cleared():
    search = Search(41)
    search.codes[0] = 16
    assert "trials" in checks(search.check())


def test_early_strobes():
    search = Search()
    search.rises = [rise - PERIOD for rise in search.rises]
    assert checks(search.check()) == ["timing"]


def test_strobe_one_clock_early_after_the_first():
    search = Search()
    search.rises[3] -= PERIOD
    search.widths[3] += PERIOD
    found = checks(search.check())
    assert "strobes" in found and "timing" in found


def test_strobe_of_two_clocks():
    search = Search()
    search.widths[2] = 2 * PERIOD
    search.rises[3:] = [rise + PERIOD for rise in search.rises[3:]]
    assert "strobes" in checks(search.check())


def test_last_bit_never_decided():
    search = Search(41)
    search.rises = search.rises[:5]
    search.widths = search.widths[:5]
    search.codes = search.codes[:5]
    search.extra["ready"] = [(search.decisions()[-1], 1)]
    search.extra["search"] = [(search.decisions()[-1], 0)]
    found = checks(search.check())
    assert "strobes" in found and "ready" in found


def test_glitch_on_cmp_clk():
    search = Search()
    search.extra["cmp_clk"] = [(search.rises[2] + 5 * PERIOD, 1), (search.rises[2] + 5 * PERIOD + 30e-9, 0)]
    assert checks(search.check()) == ["strobes"]


def test_ready_late():
    search = Search()
    late = search.decisions()[-1] + PERIOD
    search.extra["ready"] = []
    time, columns = search.columns()
    columns["ready"] = render(time, 0, [(late, 1)])
    columns["search"] = render(time, 0, [(RELEASE, 1), (late, 0)])
    assert checks(logic_bench.check_search(time, columns, 41)) == ["ready"]


def test_ready_falls_again():
    search = Search()
    end = search.decisions()[-1]
    search.extra["ready"] = [(end + 2 * PERIOD, 0)]
    assert checks(search.check()) == ["ready"]


def test_search_stays_low():
    search = Search()
    search.search_rise = None
    assert checks(search.check()) == ["search"]


def test_search_falls_early():
    search = Search()
    search.extra["search"] = [(search.rises[4], 0), (search.rises[4] + PERIOD, 1)]
    assert checks(search.check()) == ["search"]


def test_unknown_output():
    search = Search()
    search.extra["c2"] = [(search.rises[1], 0.45), (search.rises[1] + 100e-9, 0)]
    assert checks(search.check()) == ["unknown"]


def test_no_release_is_an_error():
    time, columns = Search().columns()
    columns["rst_n"] = np.zeros_like(time)
    with pytest.raises(Failed):
        logic_bench.check_search(time, columns, 41)


def test_each_check_counts_once_in_either_order():
    failures = [("trials", "a"), ("code", "b"), ("trials", "c")]
    assert logic_bench.count_failures(failures) == 2
    assert logic_bench.count_failures(failures[::-1]) == 2


# FILES
def test_search_record_round_trip(tmp_path):
    time, columns = Search().columns()
    path = tmp_path / "search.txt"
    names = logic_bench.SIGNALS
    table = np.column_stack([time] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.8e")
    read_time, read_columns = logic_bench.read_table(path, names)
    assert logic_bench.check_search(read_time, read_columns, 41) == []


@pytest.mark.parametrize("case", ["logic_empty.txt", "logic_garbled.txt", "logic_columns.txt",
                                  "logic_truncated.txt", "absent.txt"])
def test_bad_records(case):
    with pytest.raises(Failed):
        logic_bench.read_table(CASES / case, logic_bench.SIGNALS)


def test_levels_read(tmp_path):
    path = tmp_path / "levels.txt"
    levels = linear_levels()
    with open(path, "w") as handle:
        handle.write(" vdd applied level\n")
        np.savetxt(handle, np.column_stack([np.full(CODES, 3.3), np.arange(CODES), levels]))
    assert logic_bench.read_levels(path) == pytest.approx(levels)


def test_levels_out_of_order(tmp_path):
    path = tmp_path / "levels.txt"
    codes = np.arange(CODES)
    codes[[0, 1]] = codes[[1, 0]]
    with open(path, "w") as handle:
        handle.write(" vdd applied level\n")
        np.savetxt(handle, np.column_stack([np.full(CODES, 3.3), codes, linear_levels()]))
    with pytest.raises(Failed, match="in order"):
        logic_bench.read_levels(path)


def test_levels_falling(tmp_path):
    path = tmp_path / "levels.txt"
    with open(path, "w") as handle:
        handle.write(" vdd applied level\n")
        np.savetxt(handle, np.column_stack([np.full(CODES, 3.3), np.arange(CODES), -linear_levels()]))
    with pytest.raises(Failed, match="does not rise"):
        logic_bench.read_levels(path)


def test_levels_short():
    with pytest.raises(Failed, match="3 codes"):
        logic_bench.read_levels(CASES / "logic_levels_short.txt")


# RESET TEST
def test_reset_log_known_answer():
    values = logic_bench.parse_reset_log((CASES / "logic_reset.txt").read_text())
    assert values["unknowns"] == 3
    assert values["final_code"] == 41


@pytest.mark.parametrize("case", ["logic_reset_truncated.txt", "logic_reset_garbled.txt",
                                  "logic_reset_one.txt"])
def test_bad_reset_logs(case):
    with pytest.raises(Failed):
        logic_bench.parse_reset_log((CASES / case).read_text())


def test_reset_test_in_icarus(tmp_path):
    values = logic_bench.reset_test(tmp_path)
    assert values["unknowns"] == 0
    assert values["final_code"] == 41
    assert values["readies"] == 1


# DECKS
def test_comparator_has_one_threshold():
    deck = logic_bench.search_deck("/model.osdi", "/logic.vvp", -2.5e-3)
    line = next(line for line in deck.splitlines() if line.startswith(".model comparator"))
    settings = dict(token.split("=") for token in line.split()[3:])
    assert float(settings["in_low"]) == float(settings["in_high"]) == -2.5e-3
    assert "set num_threads=1" in deck


def test_missing_logic_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path),
                             "--vvp", str(tmp_path / "absent.vvp")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "failures = failed" in result.stdout.splitlines()
    assert "absent.vvp is missing" in result.stderr


def test_missing_model_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path),
                             "--osdi", str(tmp_path / "absent.osdi")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "failures = failed" in result.stdout.splitlines()

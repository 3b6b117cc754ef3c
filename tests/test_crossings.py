import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

POINT = "fs_3v135_m40c"
RUN = CASES / "crossings_run"
BENCHES = ["loadreg", "stability", "amp", "driver"]

LOAD_REGULATION = {"name": "load_regulation", "figure": "loadreg.delta_mv", "max": 10,
                   "unit": "mV"}
PHASE_MARGIN = {"name": "phase_margin", "figure": "stability.pm_deg", "min": 55, "unit": "deg",
                "at": {"iload": ["0.1m", "1m", "10m"]}}
ACTIVITY_MEAN = {"name": "activity_mean", "figure": "activity.mean_mv", "min": -15, "max": 15,
                 "unit": "mV"}
LOOP_GAIN = {"name": "loop_gain", "figure": "stability.dc_gain_db", "unit": "dB",
             "at": {"iload": ["0.1m", "1m", "10m"]}, "stretch": True}


def case(name):
    return (CASES / f"crossings_{name}.txt").read_text()


@pytest.fixture(scope="module")
def config():
    config, points = crossings.load_config(CASES / "crossings_config.toml", [POINT], ROOT)
    assert [point["name"] for point in points] == [POINT]
    return config


@pytest.fixture(scope="module")
def specs(config):
    specs = crossings.judged_specs(config, BENCHES)
    assert "driver_mismatch" not in [spec["name"] for spec in specs]
    return specs


def entries_by_row(specs, text, benches=BENCHES, netlists=None):
    output = crossings.parse_output(text, benches, POINT)
    netlists = crossings.read_netlists(RUN) if netlists is None else netlists
    entries = crossings.point_entries(specs, output, POINT, netlists)
    return {entry.row: entry for entry in entries}, output


# CONFIGURATION

def test_project_configuration_holds_every_point():
    config, points = crossings.load_config(ROOT / crossings.CONFIG, crossings.POINTS, ROOT)
    assert [point["name"] for point in points] == crossings.POINTS
    crossings.check_benches(config, crossings.BENCHES, crossings.LEFT_OUT)


def test_point_without_a_corner_fails():
    with pytest.raises(crossings.Failed, match="no \\[\\[corner\\]\\]"):
        crossings.load_config(CASES / "crossings_config.toml", [POINT, "ss_4v_200c"], ROOT)


def test_bench_neither_run_nor_left_out_fails(config):
    with pytest.raises(crossings.Failed, match="driver"):
        crossings.check_benches(config, ["loadreg", "stability", "amp"], {})
    crossings.check_benches(config, ["loadreg", "stability", "amp"], {"driver": "a reason"})


# KNOWN ANSWERS

def test_row_line_parsed_exactly():
    line = crossings.parse_row("row load_regulation, missed on the schematic: 10.51234 mV "
                               "(at most 10) at fs_3v135_m40c")
    assert (line.name, line.status, line.on_schematic) == ("load_regulation", "missed", True)
    assert line.value == 10.51234
    assert (line.unit, line.limits, line.where) == ("mV", "at most 10", POINT)


def test_negative_figure_keeps_its_sign():
    line = crossings.parse_row("row activity_mean, met on the schematic: -9.613 mV "
                               "(at least -15, at most 15) at ss_3v135_85c")
    assert line.value == -9.613
    figures = crossings.parse_figures("mean_mv=-9.613, low_mv=-2.1e+02", "activity")
    assert figures == {"mean_mv": -9.613, "low_mv": -210.0}


def test_judge_against_known_limits():
    assert crossings.judge(LOAD_REGULATION, 10.51234) == "not met"
    assert crossings.judge(LOAD_REGULATION, 10.51234 / 2) == "met"
    assert crossings.judge(PHASE_MARGIN, 58.4) == "met"
    assert crossings.judge(PHASE_MARGIN, 58.4 / 2) == "not met"
    assert crossings.judge(PHASE_MARGIN, -58.4) == "not met"
    assert crossings.judge(ACTIVITY_MEAN, -14.9) == "met"
    assert crossings.judge(ACTIVITY_MEAN, -15.1) == "not met"
    assert crossings.judge(ACTIVITY_MEAN, 15.1) == "not met"
    assert crossings.judge(LOOP_GAIN, 23.0) == "reported"


def test_limits_printed_as_signoff_prints_them():
    assert crossings.limits_text(LOAD_REGULATION) == "at most 10"
    assert crossings.limits_text(PHASE_MARGIN) == "at least 55"
    assert crossings.limits_text(ACTIVITY_MEAN) == "at least -15, at most 15"
    assert crossings.limits_text(LOOP_GAIN) == "no limit"


def test_point_figures_and_verdicts(specs):
    rows, output = entries_by_row(specs, case("fs_3v135_m40c"))

    regulation = rows["load_regulation"]
    assert (regulation.figure, regulation.status, regulation.where) == (
        "10.51 mV", "not met", "nominal")
    assert regulation.missed and not regulation.failed

    margin = rows["phase_margin"]
    assert (margin.figure, margin.status, margin.where) == ("58.44 deg", "met", "iload=10m")

    gain = rows["loop_gain"]
    assert (gain.figure, gain.where, gain.status) == ("23.01 to 41 dB", "iload=10m to iload=1m",
                                                      "reported")

    assert rows["driver_headroom"].figure == "36.11 mV"
    assert not any(entry.failed for entry in rows.values())
    assert crossings.run_failures(specs, output, BENCHES, 1) == []


def test_bench_figures_read_at_each_condition():
    output = crossings.parse_output(case("fs_3v135_m40c"), BENCHES, POINT)
    pairs = crossings.condition_values(PHASE_MARGIN, output, POINT)
    assert pairs == [(66.2, f"{POINT} iload=0.1m"), (74.0, f"{POINT} iload=1m"),
                     (58.437, f"{POINT} iload=10m")]


# WORST VALUE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    low, high = (58.4, "iload=10m"), (66.2, "iload=0.1m")
    assert crossings.worst(PHASE_MARGIN, [low, high][::order]) == low
    assert crossings.worst(LOAD_REGULATION, [(9.1, "a"), (10.5, "b")][::order]) == (10.5, "b")
    assert crossings.worst(ACTIVITY_MEAN, [(-12.0, "a"), (9.0, "b")][::order]) == (-12.0, "a")
    assert crossings.extremes([low, high][::order]) == (low, high)


def test_worst_follows_the_values_not_the_order(specs):
    swapped = (case("fs_3v135_m40c")
               .replace("pm_raw=66.2, ugf_mhz=0.31, pm_deg=66.2",
                        "pm_raw=58.437, ugf_mhz=0.31, pm_deg=58.437")
               .replace("pm_raw=58.437, ugf_mhz=11, pm_deg=58.437",
                        "pm_raw=66.2, ugf_mhz=11, pm_deg=66.2")
               .replace("at fs_3v135_m40c iload=10m; 3 values from 58.437",
                        "at fs_3v135_m40c iload=0.1m; 3 values from 58.437"))
    rows, _ = entries_by_row(specs, swapped)
    assert (rows["phase_margin"].where, rows["phase_margin"].failed) == ("iload=0.1m", False)


def test_worst_without_a_limit_fails():
    with pytest.raises(crossings.Failed):
        crossings.worst(LOOP_GAIN, [(23.0, "a"), (41.0, "b")])
    with pytest.raises(crossings.Failed):
        crossings.worst(PHASE_MARGIN, [])


# NETLISTS

def test_netlist_of_each_row(specs):
    rows, _ = entries_by_row(specs, case("fs_3v135_m40c"))
    assert rows["load_regulation"].netlist == "extracted dtr_core"
    assert rows["phase_margin"].netlist == "extracted dtr_core"
    assert rows["driver_headroom"].netlist == "schematic"


def test_netlists_read_from_the_run():
    netlists = crossings.read_netlists(RUN)
    assert netlists["driver", POINT] == ([], ["dtr_driver"])
    assert netlists["stability", f"{POINT}_iload_0.1m"] == (["dtr_core"], ["dtr_driver"])


def test_condition_without_cells_fails(specs):
    netlists = crossings.read_netlists(RUN)
    del netlists["stability", f"{POINT}_iload_10m"]
    rows, _ = entries_by_row(specs, case("fs_3v135_m40c"), netlists=netlists)
    assert rows["phase_margin"].failed and not rows["load_regulation"].failed


def test_schematic_claim_against_the_cells_fails(specs):
    netlists = crossings.read_netlists(RUN)
    netlists["amp", POINT] = (["dtr_core", "dtr_driver"], [])
    rows, _ = entries_by_row(specs, case("fs_3v135_m40c"), netlists=netlists)
    assert rows["amp_reach"].failed


def test_run_without_netlists_fails(specs, tmp_path):
    record = {"command": [], "date": "2026-12-25", "exit": 1}
    entries, problems = crossings.assess(specs, BENCHES, POINT, record, case("fs_3v135_m40c"),
                                         "", tmp_path)
    assert problems and all(entry.failed for entry in entries)


# DISAGREEMENT WITH SIGNOFF

def test_verdict_against_the_limits_fails(specs):
    text = case("fs_3v135_m40c").replace("row load_regulation, missed",
                                         "row load_regulation, met")
    rows, _ = entries_by_row(specs, text)
    assert rows["load_regulation"].failed


def test_worst_condition_against_the_bench_lines_fails(specs):
    text = case("fs_3v135_m40c").replace("at fs_3v135_m40c iload=10m; 3 values",
                                         "at fs_3v135_m40c iload=1m; 3 values")
    rows, _ = entries_by_row(specs, text)
    assert rows["phase_margin"].failed


def test_figure_off_the_schematic_fails(specs):
    text = case("fs_3v135_m40c").replace("amp_reach, met on the schematic",
                                         "amp_reach, met")
    rows, _ = entries_by_row(specs, text)
    assert rows["amp_reach"].failed and not rows["driver_headroom"].failed


def test_exit_code_without_cause_fails(specs):
    output = crossings.parse_output(case("fs_3v135_m40c"), BENCHES, POINT)
    assert crossings.run_failures(specs, output, BENCHES, 0)


# MISSING, GARBLED AND CRASHED

def test_garbled_figure_raises():
    with pytest.raises(crossings.Failed, match="garbled"):
        crossings.parse_output(case("garbled"), BENCHES, POINT)


def test_garbled_row_line_raises():
    with pytest.raises(crossings.Failed, match="garbled"):
        crossings.parse_row("row load_regulation, missed on the schematic: ten mV (at most 10) "
                            "at fs_3v135_m40c")


def test_unknown_line_raises():
    text = "Traceback (most recent call last):\n" + case("fs_3v135_m40c")
    with pytest.raises(crossings.Failed):
        crossings.parse_output(text, BENCHES, POINT)


def test_output_cut_short_raises():
    with pytest.raises(crossings.Failed, match="closing line"):
        crossings.parse_output(case("truncated"), BENCHES, POINT)


@pytest.mark.parametrize("name", ["empty", "truncated", "garbled"])
def test_crashed_run_fails_every_row(specs, name):
    record = {"command": [], "date": "2026-12-25", "exit": 1}
    entries, problems = crossings.assess(specs, BENCHES, POINT, record, case(name), "", RUN)
    assert problems
    assert len(entries) == len(specs)
    assert all(entry.failed and entry.status == "FAILED" for entry in entries)


def test_stderr_fails_the_run(specs):
    record = {"command": [], "date": "2026-12-25", "exit": 1}
    entries, problems = crossings.assess(specs, BENCHES, POINT, record, case("fs_3v135_m40c"),
                                         "Traceback (most recent call last):\n", RUN)
    assert problems and all(entry.failed for entry in entries)


def test_bench_fault_and_missing_rows_fail(specs):
    rows, output = entries_by_row(specs, case("fault"))
    assert rows["load_regulation"].failed
    assert "no such vector heavy63" in rows["load_regulation"].note
    assert rows["loop_gain"].failed
    assert rows["driver_headroom"].failed
    assert not rows["phase_margin"].failed

    problems = crossings.run_failures(specs, output, BENCHES, 1)
    assert any(text.startswith("driver printed nothing") for text in problems)
    assert any(text.startswith("loadreg at fs_3v135_m40c: ngspice") for text in problems)


def test_missing_record_fails(tmp_path):
    with pytest.raises(crossings.Failed):
        crossings.read_run(tmp_path, POINT, ["signoff"])
    (tmp_path / f"{POINT}.json").write_text(json.dumps({"command": ["other"], "exit": 0}))
    (tmp_path / f"{POINT}.log").write_text("")
    (tmp_path / f"{POINT}.err").write_text("")
    with pytest.raises(crossings.Failed):
        crossings.read_run(tmp_path, POINT, ["signoff"])


# DOCUMENT

def test_document_lists_failures_and_crashes(config, specs):
    points = [point for point in config["corner"] if point["name"] == POINT] + [
        {"name": "ff_3v6_m40c", "process": "ff", "vdd": 3.6, "temp": -40}]
    record = {"command": ["signoff", "sim"], "date": "2026-12-25", "exit": 1}
    rows, output = entries_by_row(specs, case("fs_3v135_m40c"))
    results = {
        POINT: {"record": record, "entries": list(rows.values()), "problems": []},
        "ff_3v6_m40c": {"record": None, "entries": crossings.crashed_entries(specs, "no record"),
                        "problems": ["no record"]},
    }
    text = crossings.render(points, results, config, specs, BENCHES, {})
    lines = text.splitlines()
    assert lines[0].startswith("Generated by scripts/crossings.py")
    assert "make crossings" in lines[0]
    assert ("| load_regulation | fs_3v135_m40c | at most 10 mV | 10.51 mV | nominal | "
            "extracted dtr_core | not met | 1 |" in lines)
    crashed = [line for line in lines if line.startswith("| ") and line.endswith(" | 2 |")]
    assert len(crashed) == 2 * len(specs)
    assert all("FAILED" in line for line in crashed)
    assert "- run 2 (ff_3v6_m40c): no record" in lines


# ONE CIRCUIT

def test_circuit_hash_follows_the_netlists_and_sources(tmp_path):
    (tmp_path / "netlists").mkdir()
    for path in (RUN / "netlists").glob("*.spice"):
        (tmp_path / "netlists" / path.name).write_bytes(path.read_bytes())
    assert crossings.circuit_of(tmp_path, "0123abcd") == crossings.circuit_of(RUN, "0123abcd")
    assert crossings.circuit_of(RUN, "0123abcd") != crossings.circuit_of(RUN, "0123abce")
    driver = tmp_path / "netlists" / "dtr_driver.schematic.spice"
    driver.write_text(driver.read_text().replace("m=84 mult=84", "m=60 mult=60"))
    assert crossings.circuit_of(tmp_path, "0123abcd") != crossings.circuit_of(RUN, "0123abcd")


def test_sources_digest_sees_a_changed_file(tmp_path):
    source = tmp_path / "dtr_trim.sv"
    source.write_text("module dtr_trim; endmodule\n")
    before = crossings.digest_of([tmp_path])
    source.write_text("module dtr_trim (input clk); endmodule\n")
    assert crossings.digest_of([tmp_path]) != before


def test_record_without_sources_fails(tmp_path):
    command = ["signoff", "sim"]
    (tmp_path / f"{POINT}.json").write_text(json.dumps({"command": command, "exit": 1,
                                                        "date": "2026-12-25"}))
    (tmp_path / f"{POINT}.log").write_text("")
    (tmp_path / f"{POINT}.err").write_text("")
    with pytest.raises(crossings.Failed, match="sources"):
        crossings.read_run(tmp_path, POINT, command)


def test_points_on_two_circuits_fail():
    results = {"ss_3v135_85c": {"circuit": "aaaa0000"}, "ff_3v6_m40c": {"circuit": "aaaa0000"},
               "fs_3v135_m40c": {"circuit": "bbbb1111"}, "sf_3v6_m40c": {"circuit": ""}}
    mixed = crossings.mixed_circuits(results)
    assert [name for name, _ in mixed] == ["fs_3v135_m40c"]
    results["fs_3v135_m40c"]["circuit"] = "aaaa0000"
    assert crossings.mixed_circuits(results) == []


def test_runs_older_than_the_sources_fail():
    results = {"ss_3v135_85c": {"record": {"sources": ["aaaa0000", "aaaa0000"]}},
               "fs_3v135_m40c": {"record": {"sources": ["aaaa0000", "bbbb1111"]}},
               "sf_3v6_m40c": {"record": None}}
    assert crossings.stale_runs(results, "bbbb1111") == ["ss_3v135_85c"]
    assert crossings.stale_runs(results, "aaaa0000") == ["fs_3v135_m40c"]

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

RUN = "sign-off run of 1 January 2000"
CURVES = "runs at tt of 1 January 2000"


def row(**fields):
    fields.setdefault("name", "case")
    fields.setdefault("figure", "bench.figure_mv")
    fields.setdefault("unit", "mV")
    return datasheet.Row(**fields)


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config(CASES / "datasheet_config.toml", ROOT)


@pytest.fixture(scope="module")
def entries(config):
    values, units = datasheet.read_values(CASES / "datasheet_values.csv")
    reasons = datasheet.read_pending(CASES / "datasheet_pending", config["name"])
    found = datasheet.entries_of(config, values, units, reasons, ROOT)
    return {entry.row.name: entry for entry in found}


def run_main(tmp_path, values, *extra):
    out = tmp_path / "sheet.md"
    code = datasheet.main([str(values), "--run-name", RUN, "--curves-run", CURVES,
                           "--config", str(CASES / "datasheet_config.toml"),
                           "--pending", str(CASES / "datasheet_pending"),
                           "--template", str(CASES / "datasheet_template.md"),
                           "--root", str(ROOT), "--out", str(out), *extra])
    return code, out


# WORST FIGURE

@pytest.mark.parametrize("limits, pairs, expected", [
    ({"high": 10}, [(4.0, "tt"), (9.0, "slow")], (9.0, "slow")),
    ({"low": 55}, [(60.0, "tt"), (56.0, "slow")], (56.0, "slow")),
    ({"low": -15, "high": 15}, [(-3.5, "tt"), (12.0, "slow")], (12.0, "slow")),
    ({"low": -15, "high": 15}, [(-13.0, "tt"), (12.0, "slow")], (-13.0, "tt")),
])
def test_worst_is_picked_in_either_order(limits, pairs, expected):
    case = row(**limits)
    assert datasheet.worst(case, pairs) == expected
    assert datasheet.worst(case, pairs[::-1]) == expected


def test_first_of_equal_values_is_worst():
    case = row(high=10)
    assert datasheet.worst(case, [(5.0, "tt"), (5.0, "slow")]) == (5.0, "tt")


def test_reported_row_has_no_worst_and_shows_its_range():
    case = row(stretch=True)
    entry = datasheet.Entry(case, [(1.0, "tt"), (-6.4, "slow"), (3.5, "fast")], "schematic")
    assert datasheet.worst(case, entry.values) is None
    assert datasheet.figure_text(entry) == ("-6.4 to 3.5 mV", "slow to fast")
    assert datasheet.status(entry) == "stretch, reported"


def test_margin_sign_and_size():
    assert datasheet.margin(row(high=10), 12.0) == -2.0
    assert datasheet.margin(row(low=55), 60.0) == 5.0
    assert datasheet.margin(row(low=-15, high=15), -14.0) == 1.0
    assert datasheet.margin(row(), 1.0) is None


# KNOWN ANSWERS FROM THE CASE RUN

def test_max_row_worst_and_range(entries):
    entry = entries["load_regulation"]
    assert datasheet.figure_text(entry) == ("8.117 mV", "slow")
    assert datasheet.range_text(entry) == "4.544 to 8.117 mV (2 values)"
    assert datasheet.status(entry) == "met"


def test_min_row_worst_with_its_condition(entries):
    entry = entries["phase_margin"]
    assert datasheet.figure_text(entry) == ("56.22 deg", "slow iload=10m")


def test_both_sided_row_picks_the_least_room(entries):
    assert datasheet.figure_text(entries["trimmed"]) == ("-3.548 mV", "slow sample 1")
    assert datasheet.status(entries["trimmed"]) == "met"
    assert datasheet.status(entries["trimmed_stretch"]) == "stretch, met"


def test_condition_with_a_comma_is_read_whole(entries):
    assert datasheet.figure_text(entries["comparator_offset"]) == (
        "1.101 mV", "slow, sigma of 30 samples")
    assert datasheet.limit_text(entries["comparator_offset"].row) == (
        "at most 2.5 mV, 30 samples a corner, sigma")


def test_missed_limit_reads_not_met():
    entry = datasheet.Entry(row(high=10), [(4.0, "tt"), (10.5, "slow")], "schematic")
    assert datasheet.status(entry) == "not met"
    stretch = datasheet.Entry(row(high=8, stretch=True), [(8.5, "tt")], "schematic")
    assert datasheet.status(stretch) == "stretch, not met"


def test_negative_figure_against_a_lone_maximum_is_not_met():
    pairs = [(-0.4, "tt"), (1.2, "fast")]
    assert datasheet.worst(row(high=2), pairs) == (1.2, "fast")
    assert datasheet.status(datasheet.Entry(row(high=2), pairs, "schematic")) == "not met"
    assert datasheet.status(datasheet.Entry(row(high=2), pairs, "schematic",
                                            as_printed=True)) == "met"
    assert datasheet.status(datasheet.Entry(row(low=-1, high=2), pairs, "schematic")) == "met"


def test_as_printed_is_read_from_the_bench(config):
    printed = dict(config, bench=[{"name": "loadreg", "deck": "tests/cases/datasheet_core.sp",
                                   "as_printed": ["delta_mv"]}])
    case = row(figure="loadreg.delta_mv", high=10)
    assert datasheet.printed_as_is(case, printed)
    assert not datasheet.printed_as_is(case, config)


def test_limit_phrases():
    assert datasheet.limit_text(row(low=-15, high=15)) == "-15 to 15 mV"
    assert datasheet.limit_text(row(low=6, high=6, unit="")) == "exactly 6"
    assert datasheet.limit_text(row(low=55, unit="deg")) == "at least 55 deg"
    assert datasheet.limit_text(row(high=30, unit="us")) == "at most 30 us"
    assert datasheet.limit_text(row()) == "reported"


# NOT RUN AND PENDING

def test_row_absent_from_the_values_is_not_run(entries):
    entry = entries["comparator_mean"]
    assert entry.values == []
    assert datasheet.status(entry) == "not run"
    assert datasheet.figure_text(entry) == ("not run", "")


def test_pending_row_keeps_its_reason_and_figure(entries):
    entry = entries["model_agreement"]
    assert datasheet.status(entry) == "pending: the model is not built yet"
    assert datasheet.figure_text(entry) == ("2.1 mV", "tt")
    assert datasheet.status(entries["flow_hold"]) == "pending: the flow is not set up yet"


def test_pending_rows_of_another_configuration_are_ignored(entries):
    assert entries["load_regulation"].pending is None


def test_document_never_shows_a_row_without_values_as_met(tmp_path):
    code, out = run_main(tmp_path, CASES / "datasheet_values.csv")
    assert code == 0
    line = next(line for line in out.read_text().splitlines()
                if line.startswith("| comparator_mean |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3] == "not run" and cells[-1] == "not run"
    assert RUN not in line


# SOURCES

def test_source_follows_the_bench(config, entries):
    assert entries["load_regulation"].source == "extracted core"
    assert entries["trimmed"].source == "extracted core"
    assert entries["comparator_offset"].source == "schematic"
    assert entries["model_agreement"].source == "model against extracted core"
    assert entries["flow_hold"].source == "no bench"


def test_core_without_layout_is_schematic(config):
    undrawn = dict(config, cell=[{"name": "dtr_core"}])
    case = row(figure="loadreg.delta_mv")
    assert datasheet.source_of(case, undrawn, ROOT) == "schematic"
    assert datasheet.source_of(case, config, ROOT) == "extracted core"


@pytest.mark.parametrize("cells", ["dtr_core", ["dtr_core", "dtr_driver"]])
def test_command_bench_of_the_core_is_extracted(config, cells):
    commanded = dict(config, bench=[{"name": "fit", "command": "python3 fit.py", "cell": cells},
                                    {"name": "drive", "command": "python3 drive.py",
                                     "cell": ["dtr_driver"]}])
    assert datasheet.source_of(row(figure="fit.error_mv"), commanded, ROOT) == "extracted core"
    assert datasheet.source_of(row(figure="drive.error_mv"), commanded, ROOT) == "schematic"


def test_missing_deck_fails(config):
    broken = dict(config, bench=[{"name": "loadreg", "deck": "tests/cases/datasheet_none.sp"}])
    with pytest.raises(datasheet.Failed, match="datasheet_none.sp"):
        datasheet.source_of(row(figure="loadreg.delta_mv"), broken, ROOT)


# BAD INPUTS

def test_missing_values_file_fails(tmp_path, capsys):
    code, out = run_main(tmp_path, CASES / "datasheet_absent.csv")
    assert code == 2 and not out.exists()
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("datasheet_garbled.csv", "line 3 has the value 'failed'"),
    ("datasheet_fields.csv", "line 3 has 4 fields"),
    ("datasheet_unknown.csv", "load_regulation_cold"),
])
def test_bad_values_fail(tmp_path, capsys, name, message):
    code, out = run_main(tmp_path, CASES / name)
    assert code == 2 and not out.exists()
    assert message in capsys.readouterr().err


def test_values_without_header_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("load_regulation,tt,4.544,mV,schematic\n")
    with pytest.raises(datasheet.Failed, match="header"):
        datasheet.read_values(values)


def test_repeated_point_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "load_regulation,tt,4.5,mV,schematic\nload_regulation,tt,4.6,mV,schematic\n")
    with pytest.raises(datasheet.Failed, match="repeats"):
        datasheet.read_values(values)


def test_unit_other_than_the_rows_fails(config, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nload_regulation,tt,4.5,V,schematic\n")
    found, units = datasheet.read_values(values)
    with pytest.raises(datasheet.Failed, match="load_regulation"):
        datasheet.entries_of(config, found, units, {}, ROOT)


def test_unknown_placeholder_fails(config, entries):
    with pytest.raises(datasheet.Failed, match="unknown placeholder"):
        datasheet.render("{{corners}} {{specification_rows}} {{own_rows}} {{plots}}", config,
                         list(entries.values()), RUN, "values.csv", "template.md", CURVES)


def test_figure_of_an_absent_row_fails(config, entries):
    with pytest.raises(datasheet.Failed, match="no row"):
        datasheet.render("{{corners}} {{specification_rows}} {{own_rows}} {{figure nothing}}",
                         config, list(entries.values()), RUN, "values.csv", "template.md",
                         CURVES)


def test_template_without_the_tables_fails(config, entries):
    with pytest.raises(datasheet.Failed, match="no place for"):
        datasheet.render("{{corners}}", config, list(entries.values()), RUN, "values.csv",
                         "template.md", CURVES)


def test_curves_placeholder_needs_its_run(tmp_path, capsys):
    out = tmp_path / "sheet.md"
    code = datasheet.main([str(CASES / "datasheet_values.csv"), "--run-name", RUN,
                           "--config", str(CASES / "datasheet_config.toml"),
                           "--pending", str(CASES / "datasheet_pending"),
                           "--template", str(CASES / "datasheet_template.md"),
                           "--root", str(ROOT), "--out", str(out)])
    assert code == 2 and not out.exists()
    assert "--curves-run" in capsys.readouterr().err


# DOCUMENT

def test_document_names_its_generator_and_run(tmp_path):
    code, out = run_main(tmp_path, CASES / "datasheet_values.csv")
    assert code == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by scripts/datasheet.py") and RUN in first
    assert f"Load regulation: 8.117 mV (slow, extracted core, {RUN})." in text
    assert f"Curves: {CURVES}." in text
    assert "| slow | ss | 3.135 | -40 | high | 1.8 | 1.6 |" in text
    line = next(line for line in text.splitlines() if line.startswith("| load_regulation |"))
    assert f"| 8.117 mV | slow |" in line and f"| {RUN} | met |" in line


def test_summary_counts_every_status(entries):
    assert datasheet.summary(list(entries.values())) == (
        "4 met, 1 stretch row met, 1 stretch row reported, 2 pending, 1 not run")


def test_project_template_renders_with_no_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "sheet.md"
    code = datasheet.main([str(values), "--run-name", RUN, "--curves-run", CURVES,
                           "--root", str(ROOT), "--out", str(out),
                           "--config", str(ROOT / datasheet.CONFIG),
                           "--pending", str(ROOT / datasheet.PENDING),
                           "--template", str(ROOT / datasheet.TEMPLATE)])
    assert code == 0
    text = out.read_text()
    assert "| met |" not in text and "{{" not in text
    assert "not run" in text


def test_model_logic_and_flow_rows_name_their_source(config):
    config = dict(config, bench=config["bench"] + [{"name": "logic", "command": "python3 logic.py"},
                                                   {"name": "flow", "command": "python3 flow.py"}])
    assert datasheet.source_of(row(figure="model.trim_dnl_lsb"), config, ROOT) == "model"
    assert datasheet.source_of(row(figure="model.loadreg_error_mv"), config, ROOT) == \
        "model against extracted core"
    assert datasheet.source_of(row(figure="logic.failures"), config, ROOT) == "RTL, in Icarus and around the model"
    assert datasheet.source_of(row(figure="flow.hold_slack_ns"), config, ROOT) == "routed layout of the logic"

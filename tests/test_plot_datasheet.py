import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

LSB = 1.35e-3


def png_size(path):
    """Width and height in pixels from a PNG's header."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def write_trim(path, transistors, model=None, codes=None):
    codes = range(len(transistors)) if codes is None else codes
    model = transistors if model is None else model
    lines = ["code,transistor_v,model_v"]
    lines += [f"{code},{high:.9f},{low:.9f}" for code, high, low in zip(codes, transistors, model)]
    path.write_text("\n".join(lines) + "\n")


# TRIM LINEARITY

def test_ideal_transfer_has_zero_dnl():
    volts = 1.757 + LSB * np.arange(64)
    codes, ordered, lsb, dnl = plot_datasheet.trim_steps(np.arange(64), volts)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert np.allclose(dnl, 0, atol=1e-9)
    assert len(dnl) == 63


def test_one_double_step_reads_as_its_dnl():
    volts = 1.757 + LSB * np.arange(64)
    volts[21:] += LSB
    _, _, lsb, dnl = plot_datasheet.trim_steps(np.arange(64), volts)
    assert lsb == pytest.approx(LSB * 64 / 63, rel=1e-9)
    assert dnl[20] == pytest.approx(2 * 63 / 64 - 1, abs=1e-9)
    assert np.allclose(np.delete(dnl, 20), 63 / 64 - 1, atol=1e-9)


def test_code_order_does_not_matter():
    volts = 1.757 + LSB * np.arange(64)
    volts[40:] -= 0.5 * LSB
    order = np.random.default_rng(1).permutation(64)
    _, forward, _, dnl = plot_datasheet.trim_steps(np.arange(64), volts)
    _, backward, _, shuffled = plot_datasheet.trim_steps(order, volts[order])
    assert np.array_equal(forward, backward)
    assert np.allclose(dnl, shuffled)
    assert dnl[39] == pytest.approx(0.5 * 63 / 62.5 - 1, abs=1e-9)


def test_falling_transfer_keeps_its_dnl():
    volts = 1.757 + LSB * np.arange(64)
    volts[21:] += LSB
    _, _, rising_lsb, rising = plot_datasheet.trim_steps(np.arange(64), volts)
    _, _, falling_lsb, falling = plot_datasheet.trim_steps(np.arange(64), 3.6 - volts)
    assert falling_lsb == pytest.approx(-rising_lsb)
    assert np.allclose(rising, falling)


@pytest.mark.parametrize("codes", [np.arange(63), np.r_[np.arange(63), 62], np.arange(1, 65)])
def test_missing_or_repeated_codes_fail(codes):
    with pytest.raises(plot_datasheet.Failed, match="trim codes"):
        plot_datasheet.trim_steps(codes, np.linspace(1.75, 1.85, len(codes)))


def test_flat_transfer_fails():
    with pytest.raises(plot_datasheet.Failed, match="no span"):
        plot_datasheet.trim_steps(np.arange(64), np.full(64, 1.8))


# READERS

def test_record_columns_are_split_by_vector():
    scale, (rejection,) = plot_datasheet.read_record(CASES / "datasheet_psrr.dat", 1)
    assert scale[2] == 1e5 and rejection[2] == pytest.approx(44.36283)


def test_activity_record_keeps_the_vector_order():
    time, (vout, gate, ready) = plot_datasheet.read_record(CASES / "datasheet_activity.dat", 3)
    assert time[2] == pytest.approx(28.05e-6)
    assert (vout[2], gate[2], ready[0]) == (1.61, 2.65, 0.0)


@pytest.mark.parametrize("name, vectors, message", [
    ("datasheet_psrr.dat", 2, "not a record of 2 vectors"),
    ("datasheet_psrr_scales.dat", 2, "scales"),
    ("datasheet_absent.dat", 1, "cannot read"),
    ("datasheet_loadreg.csv", 1, "not numbers"),
])
def test_bad_records_fail(name, vectors, message):
    with pytest.raises(plot_datasheet.Failed, match=message):
        plot_datasheet.read_record(CASES / name, vectors)


def test_table_with_another_header_fails():
    with pytest.raises(plot_datasheet.Failed, match="header"):
        plot_datasheet.read_table(CASES / "datasheet_burst.csv",
                                  ["code", "iload_ma", "transistor_v", "model_v"])


def test_table_with_a_short_line_fails(tmp_path):
    path = tmp_path / "loadreg.csv"
    path.write_text("code,iload_ma,transistor_v,model_v\n0,0.1,1.76,1.76\n0,1,1.75\n")
    with pytest.raises(plot_datasheet.Failed, match="line 3 has 3 fields"):
        plot_datasheet.read_table(path, ["code", "iload_ma", "transistor_v", "model_v"])


@pytest.mark.parametrize("where, amperes", [
    ("tt iload=0.1m", 1e-4), ("fast iload=10m", 1e-2), ("slow temp=85 iload=500u", 5e-4)])
def test_load_of_a_condition(where, amperes):
    assert plot_datasheet.load_of(where) == pytest.approx(amperes)


def test_condition_without_load_fails():
    with pytest.raises(plot_datasheet.Failed, match="no load"):
        plot_datasheet.load_of("tt temp=85")


def test_margins_are_sorted_by_load():
    points = plot_datasheet.margins_by_load(CASES / "datasheet_stability" / "values.csv")
    assert [(load, margin) for load, margin, _ in points] == [
        (pytest.approx(0.1), 64.17711), (pytest.approx(10), 68.44093)]
    assert [plot_datasheet.run_folder(where) for _, _, where in points] == [
        "tt_iload_0.1m", "tt_iload_10m"]


# PLOTS

def test_every_plot_is_drawn_at_seven_by_four_inches(tmp_path):
    trim = tmp_path / "tt" / "trim.csv"
    trim.parent.mkdir()
    volts = 1.757 + LSB * np.arange(64)
    write_trim(trim, volts, volts + 0.2e-3)
    stability = CASES / "datasheet_stability"
    plot_datasheet.activity(CASES / "datasheet_activity.dat", tmp_path / "activity.png")
    plot_datasheet.supply_rejection(CASES / "datasheet_psrr.dat", tmp_path / "psrr.png")
    plot_datasheet.stability(stability / "values.csv", stability / "stability",
                             tmp_path / "stability.png")
    plot_datasheet.load_regulation(CASES / "datasheet_loadreg.csv", tmp_path / "loadreg.png")
    plot_datasheet.trim(trim, tmp_path / "trim.png")
    plot_datasheet.burst(CASES / "datasheet_burst.csv", tmp_path / "burst.png")
    for name in ("activity", "psrr", "stability", "loadreg", "trim", "burst"):
        assert png_size(tmp_path / f"{name}.png") == (700, 400)


def test_stability_without_a_loop_record_fails(tmp_path):
    runs = tmp_path / "stability"
    (runs / "tt_iload_0.1m").mkdir(parents=True)
    (runs / "tt_iload_0.1m" / "stability.dat").write_text(
        (CASES / "datasheet_stability" / "stability" / "tt_iload_0.1m" / "stability.dat")
        .read_text())
    with pytest.raises(plot_datasheet.Failed, match="tt_iload_10m"):
        plot_datasheet.stability(CASES / "datasheet_stability" / "values.csv", runs,
                                 tmp_path / "stability.png")


def test_burst_going_back_in_time_fails(tmp_path):
    path = tmp_path / "burst.csv"
    path.write_text("time_us,iload_ma,transistor_v,model_v\n0.0,1,1.8,1.8\n0.5,10,1.75,1.76\n"
                    "0.4,10,1.78,1.78\n")
    with pytest.raises(plot_datasheet.Failed, match="go back"):
        plot_datasheet.burst(path, tmp_path / "burst.png")


def test_trim_with_a_gap_fails(tmp_path):
    with pytest.raises(plot_datasheet.Failed, match="trim codes"):
        plot_datasheet.trim(CASES / "datasheet_trim_gap.csv", tmp_path / "trim.png")
    assert not (tmp_path / "trim.png").exists()


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    code = plot_datasheet.main(["--psrr", str(CASES / "datasheet_psrr.dat"),
                                "--burst", str(CASES / "datasheet_absent.csv"),
                                "--out", str(tmp_path)])
    assert code == 1
    assert (tmp_path / "psrr.png").exists() and not (tmp_path / "burst.png").exists()
    assert "burst.png: cannot read" in capsys.readouterr().err


def test_command_without_records_fails():
    with pytest.raises(SystemExit) as stopped:
        plot_datasheet.main([])
    assert stopped.value.code != 0

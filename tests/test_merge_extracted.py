import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_extracted  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_fingers_merge_with_their_share_of_diffusion():
    merged = instances(merge_extracted.merge((CASES / "extracted_fingers.spice").read_text()))
    assert set(merged) == {"X1", "X4", "X5"}
    fingers = parameters(merged["X1"])
    assert fingers["m"] == "3" and fingers["mult"] == "3"
    assert float(fingers["ad"]) == pytest.approx((0.29 + 0.145 + 0.145) / 3)
    assert float(fingers["as"]) == pytest.approx((0.145 + 0.145 + 0.29) / 3)
    assert merged["X1"].split()[1:5] == ["a", "b", "c", "vss"]
    wide = parameters(merged["X4"])
    assert wide["w"] == "2" and wide["m"] == "1"


def test_capacitors_and_other_devices_are_kept():
    text = merge_extracted.merge((CASES / "extracted_fingers.spice").read_text())
    assert "Cw0 a b 1.5e-15" in text
    assert "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=14 w=25" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_existing_multiplier_counts():
    text = ".subckt cell a b vss\nX1 a b vss vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 m=12 ad=5.8\n" \
           "X2 vss b a vss sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=2.9\n.ends cell\n"
    merged = parameters(instances(merge_extracted.merge(text))["X1"])
    assert merged["m"] == "13" and merged["mult"] == "13"
    assert float(merged["ad"]) == pytest.approx((12 * 5.8 + 2.9) / 13)


def test_suffixes():
    assert merge_extracted.value("1.5695k") == pytest.approx(1569.5)
    assert merge_extracted.value("2u") == pytest.approx(2e-6)
    assert merge_extracted.value("3meg") == pytest.approx(3e6)


@pytest.mark.parametrize("case", ["extracted_garbled.spice", "extracted_three_nets.spice"])
def test_garbled_instances_fail(case):
    with pytest.raises(merge_extracted.Failed):
        merge_extracted.merge((CASES / case).read_text())


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_extracted.Failed):
        merge_extracted.merge("X1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2\n")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["merge_extracted.py", str(tmp_path / "none.spice"), str(tmp_path / "out")])
    assert merge_extracted.main() == 1
    assert not (tmp_path / "out").exists()


def test_unknown_transistor_parameter_fails():
    text = ".subckt cell a b vss\nX1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=2\n.ends cell\n"
    with pytest.raises(merge_extracted.Failed):
        merge_extracted.merge(text)

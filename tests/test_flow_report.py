import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


# ROUTING AND DRC
def test_route_takes_last_iteration():
    assert flow.route_violations(case("flow_route.txt")) == 6


def test_antenna_takes_last_check():
    assert flow.antenna_violations(case("flow_route.txt")) == 2


def test_garbled_route_log_fails():
    text = case("flow_route_garbled.txt")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


def test_drc_count():
    assert flow.drc_count(case("flow_drc_count.txt")) == 7


@pytest.mark.parametrize("name", ["flow_drc_empty.txt", "flow_drc_garbled.txt"])
def test_bad_drc_count_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_count(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "6_drc_count.rpt")


def test_drc_deck_gets_one_thread(tmp_path):
    copy = tmp_path / "deck.lydrc"
    flow.one_thread_drc(CASES / "flow_drc_deck.txt", copy)
    text = copy.read_text()
    assert "threads(1)" in text and "threads(4)" not in text


def test_drc_deck_without_threads_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.one_thread_drc(CASES / "flow_drc_count.txt", tmp_path / "deck.lydrc")


# SLACK
def test_slack_known_values():
    slow = case("flow_sta_slow.txt")
    assert flow.worst_slack(slow, "max") == 12.9844
    assert flow.worst_slack(slow, "min") == 0.9312


def test_negative_slack_keeps_sign():
    text = case("flow_sta_negative.txt")
    assert flow.worst_slack(text, "max") == -0.5120
    assert flow.worst_slack(text, "min") == 0.0310


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    texts = {corner: case(f"flow_sta_{corner}.txt") for corner in order}
    setup = {corner: flow.worst_slack(texts[corner], "max") for corner in order}
    hold = {corner: flow.worst_slack(texts[corner], "min") for corner in order}
    assert flow.worst(setup) == 12.9844
    assert flow.worst(hold) == 0.2457


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_untimed_design_fails():
    text = case("flow_sta_untimed.txt")
    assert len(flow.setup_warnings(text)) == 2
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_clean_report_has_no_setup_warnings():
    assert flow.setup_warnings(case("flow_sta_slow.txt")) == []


def test_truncated_slack_report_fails():
    text = case("flow_sta_truncated.txt")
    assert flow.worst_slack(text, "max") == 12.9844
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min")

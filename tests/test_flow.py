"""Parsers of benches/flow.py on small reports in tests/cases/flow/."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_paths(text, section):
    """The same report with the two paths of one section in the other order."""
    head, rest = text.split(f"==== {section}\n", 1)
    body, tail = rest.split("\n==== ", 1)
    paths = re.split(r"\n(?=Startpoint: )", body.strip("\n"))
    assert len(paths) == 2
    return f"{head}==== {section}\n" + "\n".join(reversed(paths)) + "\n\n==== " + tail


def test_known_answers_at_the_fast_corner():
    # the fast corner of the first build: output code[0] sets setup, en_meta to en_sync sets hold
    assert flow.parse_timing(case("timing_fast.txt"), "fast") == {
        "setup_slack_fast_ns": 195311.9219, "hold_slack_fast_ns": 0.0752}


def test_negative_slack_is_kept():
    assert flow.parse_timing(case("timing_violated.txt"), "slow") == {
        "setup_slack_slow_ns": -0.1234, "hold_slack_slow_ns": -0.031}


@pytest.mark.parametrize("name", ["timing_fast.txt", "timing_violated.txt"])
def test_worst_of_two_paths_in_either_order(name):
    text = case(name)
    expected = flow.parse_timing(text, "slow")
    swapped = swap_paths(swap_paths(text, "setup"), "hold")
    assert swapped != text
    assert flow.parse_timing(swapped, "slow") == expected


def test_missing_section_fails():
    with pytest.raises(deck.RunError, match="hold"):
        flow.parse_timing(case("timing_no_hold.txt"), "fast")


def test_section_without_slack_fails():
    text = re.sub(r"==== setup\n.*?(?===== hold)", "==== setup\nNo paths found.\n\n", case("timing_fast.txt"),
                  flags=re.DOTALL)
    with pytest.raises(deck.RunError, match="setup slack"):
        flow.parse_timing(text, "fast")


def test_unannotated_driver_fails():
    with pytest.raises(deck.RunError, match="_123_/Y"):
        flow.parse_timing(case("timing_unannotated.txt"), "fast")


def test_check_setup_warning_fails():
    text = case("timing_fast.txt").replace("==== check\n", "==== check\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(deck.RunError, match="unconstrained"):
        flow.parse_timing(text, "fast")


def test_route_violations_are_the_last_count():
    assert flow.parse_route(case("route_clean.log"), "") == 0
    assert flow.parse_route(case("route_left.log"), "") == 3


def test_route_violations_count_the_drc_report():
    assert flow.parse_route(case("route_clean.log"), case("drc_two.rpt")) == 2


def test_unfinished_or_uncounted_route_fails():
    with pytest.raises(deck.RunError, match="completed"):
        flow.parse_route(case("route_unfinished.log"), "")
    with pytest.raises(deck.RunError, match="count"):
        flow.parse_route("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "results")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(deck.RunError, match="make flow"):
        flow.main()

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
import logic  # noqa: E402

LOGIC_OUT = """FAIL 101.318 ms [target 0] final code 00001, expected 00000
LOGIC RESULT failures=3 cases=42 checks=9941
/work/benches/logic/hubal_cal_tb.sv:318: $finish called at 2457635310000 (1ps)
"""
RESET_OUT = """reset coverage: 6 falls on a rising edge, 6 on a falling edge, cal_en dropped in 15, 41 searches after a release
RESET RESULT failures=0 cases=57 unknown_outputs=2
"""


def test_result_lines_give_their_counts():
    found = logic.parse_result(LOGIC_OUT, "LOGIC", ("failures", "cases", "checks"))
    assert found == {"failures": 3, "cases": 42, "checks": 9941}
    reset = logic.parse_result(RESET_OUT, "RESET", ("failures", "cases", "unknown_outputs"))
    assert reset == {"failures": 0, "cases": 57, "unknown_outputs": 2}


def test_figures_add_both_benches_failures():
    found = logic.figures({"failures": 3, "cases": 42, "checks": 9941},
                          {"failures": 1, "cases": 57, "unknown_outputs": 2})
    assert found["failures"] == 4 and found["cases"] == 42 and found["unknown_outputs"] == 2
    assert found["reset_cases"] == 57 and found["reset_failures"] == 1


def test_missing_result_line_fails():
    with pytest.raises(deck.RunError):
        logic.parse_result("TIMEOUT: the bench ran past 20 s of simulated time\n", "LOGIC", ("failures", "cases"))
    # the other bench's line is no answer
    with pytest.raises(deck.RunError):
        logic.parse_result(RESET_OUT, "LOGIC", ("failures", "cases"))


@pytest.mark.parametrize("line", [
    "LOGIC RESULT failures=x cases=42 checks=1",
    "LOGIC RESULT failures=3 cases=42 checks",
    "LOGIC RESULT failures=-1 cases=42 checks=1",
    "LOGIC RESULT failures=3 cases=4.2 checks=1",
    "LOGIC RESULT failures=3 failures=4 cases=42 checks=1",
    "LOGIC RESULT failures=3 checks=1",
    "LOGIC RESULT",
])
def test_garbled_result_line_fails(line):
    with pytest.raises(deck.RunError):
        logic.parse_result(line + "\n", "LOGIC", ("failures", "cases", "checks"))


def test_two_result_lines_fail():
    with pytest.raises(deck.RunError):
        logic.parse_result(LOGIC_OUT + LOGIC_OUT, "LOGIC", ("failures", "cases", "checks"))


def test_failed_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module hubal_cal_tb; this is not verilog\n")
    monkeypatch.setitem(logic.BENCHES, "search", ("hubal_cal_tb", broken, "LOGIC", ("failures",)))
    with pytest.raises(deck.RunError):
        logic.run_bench("search", tmp_path)

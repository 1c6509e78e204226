import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def row(time, tail_pa, code, pd):
    """One search_tail.txt line: wrdata pairs of i(vtail), c0 to c4, pd, vdd, r and tth."""
    values = [-tail_pa * 1e-12] + [VDD * ((code >> bit) & 1) for bit in range(5)] + [pd * VDD, VDD, 0.5, 0.4]
    return " ".join(f"{time:.6e} {value:.6e}" for value in values)


def write(path, segments):
    """segments: (start_ms, end_ms, tail_pa, code, pd), sampled every 10 us."""
    lines = []
    for start, end, tail, code, pd in segments:
        for step in range(round((end - start) * 100)):
            lines.append(row((start + step / 100) * 1e-3, tail, code, pd))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tail_is_read_from_the_settled_half_of_the_final_code(tmp_path):
    path = write(tmp_path / "search_tail.txt", [
        (0, 6.5, 90, 16, 0),
        (6.5, 8.0, 70, 9, 0),
        (8.0, 9.5, 80, 9, 0),
        (9.5, 60.0, 95, 24, 0),
        (60.0, 64.0, 82, 9, 1),
    ])
    search, done = calibration.tail_currents(path, 9)
    assert search == pytest.approx(80, rel=1e-3)
    assert done == pytest.approx(82, rel=1e-3)


def test_tail_weights_two_stretches_by_their_length(tmp_path):
    path = write(tmp_path / "search_tail.txt", [
        (0, 4.0, 90, 12, 0),
        (4.0, 8.0, 100, 9, 0),
        (8.0, 10.0, 90, 24, 0),
        (10.0, 12.0, 60, 9, 0),
        (12.0, 62.0, 90, 24, 0),
        (62.0, 64.0, 50, 9, 1),
    ])
    search, done = calibration.tail_currents(path, 9)
    assert search == pytest.approx((100 * 2 + 60 * 1) / 3, rel=2e-2)
    assert done == pytest.approx(50, rel=1e-3)


def test_tail_without_the_held_code_or_done_state(tmp_path):
    path = write(tmp_path / "search_tail.txt", [(0, 64.0, 90, 12, 0)])
    assert calibration.tail_currents(path, 9) == (None, None)


@pytest.mark.parametrize("text", ["", "0 1 2 3\n", "0.0 -1e-12 time c0\n"])
def test_tail_refuses_a_garbled_or_empty_waveform(tmp_path, text):
    path = tmp_path / "search_tail.txt"
    path.write_text(text)
    if text:
        with pytest.raises(measure.MeasureError):
            calibration.tail_currents(path, 9)
    else:
        assert calibration.tail_currents(path, 9) == (None, None)


def test_tail_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(measure.MeasureError):
        calibration.tail_currents(tmp_path / "search_tail.txt", 9)


def test_search_fails_without_the_compiled_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "LOGIC", tmp_path / "hubal_cal.vvp")
    with pytest.raises(calibration.deck.RunError, match="no compiled logic"):
        calibration.search({}, tmp_path)

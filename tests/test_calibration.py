import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def row(time, tail_pa, code, pd, nbias_mv=240.0, r=0.5):
    """One search_tail.txt line: wrdata pairs of i(vtail), c0 to c4, pd, vdd, r, tth and nbias."""
    values = [-tail_pa * 1e-12] + [VDD * ((code >> bit) & 1) for bit in range(5)] + [pd * VDD, VDD, r, 0.4,
                                                                                       nbias_mv * 1e-3]
    return " ".join(f"{time:.6e} {value:.6e}" for value in values)


def write(path, segments):
    """segments: (start_ms, end_ms, tail_pa, code, pd[, nbias_mv]), sampled every 10 us."""
    lines = []
    for start, end, tail, code, pd, *nbias in segments:
        for step in range(round((end - start) * 100)):
            lines.append(row((start + step / 100) * 1e-3, tail, code, pd, *nbias))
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
    search, done = calibration.held_levels(calibration.read_search(path), 9)["tail"]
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
    search, done = calibration.held_levels(calibration.read_search(path), 9)["tail"]
    assert search == pytest.approx((100 * 2 + 60 * 1) / 3, rel=2e-2)
    assert done == pytest.approx(50, rel=1e-3)


def test_nbias_is_read_while_held_and_after_done(tmp_path):
    path = write(tmp_path / "search_tail.txt", [
        (0, 6.5, 90, 16, 0, 300.0),
        (6.5, 8.0, 80, 9, 0, 150.0),
        (8.0, 9.5, 80, 9, 0, 126.0),
        (9.5, 60.0, 95, 24, 0, 300.0),
        (60.0, 64.0, 82, 9, 1, 121.0),
    ])
    levels = calibration.held_levels(calibration.read_search(path), 9)
    assert levels["nbias"][0] == pytest.approx(126.0, rel=1e-3)
    assert levels["nbias"][1] == pytest.approx(121.0, rel=1e-3)
    assert levels["tail"] == (pytest.approx(80, rel=1e-3), pytest.approx(82, rel=1e-3))


def test_tail_without_the_held_code_or_done_state(tmp_path):
    path = write(tmp_path / "search_tail.txt", [(0, 64.0, 90, 12, 0)])
    assert calibration.held_levels(calibration.read_search(path), 9)["tail"] == (None, None)


@pytest.mark.parametrize("text", ["", "0 1 2 3\n", "0.0 -1e-12 time c0\n"])
def test_tail_refuses_a_garbled_or_empty_waveform(tmp_path, text):
    path = tmp_path / "search_tail.txt"
    path.write_text(text)
    if text:
        with pytest.raises(measure.MeasureError):
            calibration.read_search(path)
    else:
        assert calibration.held_levels(calibration.read_search(path), 9)["tail"] == (None, None)


def test_tail_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(measure.MeasureError):
        calibration.read_search(tmp_path / "search_tail.txt")


def test_search_fails_without_the_compiled_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "LOGIC", tmp_path / "hubal_cal.vvp")
    with pytest.raises(calibration.deck.RunError, match="no compiled logic"):
        calibration.search({}, tmp_path)


def search_rows(trip, slope_mv=2.9):
    """A five-trial search whose ramp ends, at trial code c, slope_mv (40 + c - 40 - trip) mV past tth."""
    period = calibration.PERIOD
    rows, code, time = [], 12, 0.0
    lines = []

    def hold(until, code, r, pd=0):
        nonlocal time
        while time < until:
            lines.append(row(time, 90, code, pd, r=r))
            time += 2e-6

    hold(6.226e-3, 12, 0.55)
    start, final = 6.226e-3, 0
    for bit in reversed(range(5)):
        trial = final | 1 << bit
        margin = slope_mv * (trip - trial) * 1e-3
        end = start + 40 * period
        hold(end - 20e-6, trial, 0.55)
        hold(end + period, trial, 0.4 + margin)
        hold(end + period + 4e-6, trial, 0.55)
        if margin > 0:
            final = trial
        start = end + period
    hold(64e-3, final, 0.55, pd=1)
    return "\n".join(lines) + "\n", final


@pytest.mark.parametrize("trip", [9.3, 22.7])
def test_trip_code_from_the_trials(tmp_path, trip):
    text, final = search_rows(trip)
    path = tmp_path / "search_tail.txt"
    path.write_text(text)
    margins = calibration.trial_margins(calibration.read_search(path))
    assert [code for code, _ in margins][0] == 16
    assert len(margins) == 5
    code, slope = calibration.trip_code(margins)
    assert code == pytest.approx(trip, abs=1e-3)
    assert slope == pytest.approx(2.9, rel=1e-3)
    assert final == int(trip)


def test_trip_code_needs_two_codes_and_a_rising_ramp():
    with pytest.raises(measure.MeasureError):
        calibration.trip_code([(12, 1.0), (12, 2.0)])
    with pytest.raises(measure.MeasureError):
        calibration.trip_code([(12, -1.0), (14, 2.0)])

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def tones(parts, stop=2.0, step=2e-4):
    time = np.arange(0, stop + step / 2, step)
    signal = sum(a * np.sin(2 * math.pi * f * time + 0.3) for f, a in parts)
    return time, signal


def test_tone_amplitude_known_sines():
    time, signal = tones([(10, 0.3), (60, 0.1), (1, 0.02)])
    assert measure.tone_amplitude(time, signal, 10, 0.6, 1.6) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 60, 0.6, 1.6) == pytest.approx(0.1, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 1, 0.6, 1.6) == pytest.approx(0.02, rel=1e-2)


def test_selectivity_picks_the_larger_unwanted_tone_in_either_order():
    time, signal = tones([(10, 1.0), (1, 0.1), (60, 0.05)])
    assert measure.selectivity_db(time, signal, 0.6, 1.6) == pytest.approx(20.0, abs=0.05)
    time, signal = tones([(10, 1.0), (1, 0.05), (60, 0.1)])
    assert measure.selectivity_db(time, signal, 0.6, 1.6) == pytest.approx(20.0, abs=0.05)
    time, signal = tones([(10, 1.0), (1, 0.05), (60, 0.05)])
    assert measure.selectivity_db(time, signal, 0.6, 1.6) == pytest.approx(26.02, abs=0.05)


def test_thd_of_a_known_third_harmonic():
    time, signal = tones([(10, 1.0), (30, 0.01)])
    assert measure.thd_db(time, signal, 10, 0.6, 1.6) == pytest.approx(-40.0, abs=0.05)
    time, signal = tones([(10, 1.0), (20, 0.02)])
    assert measure.thd_db(time, signal, 10, 0.6, 1.6) == pytest.approx(-33.98, abs=0.05)


def test_window_must_hold_whole_periods_and_lie_inside():
    time, signal = tones([(10, 1.0)])
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 10, 0.6, 1.63)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 10, 1.5, 2.5)


def biquad(frequency, f0, kind, q=1 / math.sqrt(2)):
    s = 1j * frequency / f0
    numerator = s * s if kind == "highpass" else 1.0
    return numerator / (s * s + s / q + 1)


def test_edges_of_known_sections():
    frequency = np.logspace(-1, 3, 400)
    assert measure.highpass_edge(frequency, np.abs(biquad(frequency, 8, "highpass"))) == pytest.approx(8.0, rel=2e-3)
    assert measure.lowpass_edge(frequency, np.abs(biquad(frequency, 12, "lowpass"))) == pytest.approx(12.0, rel=2e-3)


@pytest.mark.parametrize("gain", [0.93, 1.07])
def test_edges_against_each_section_own_passband(gain):
    frequency = np.logspace(-1, 3, 400)
    highpass = gain * np.abs(biquad(frequency, 8, "highpass"))
    lowpass = gain * np.abs(biquad(frequency, 12, "lowpass"))
    # against a gain of 1 these would read about 3% off
    assert measure.highpass_edge(frequency, highpass) == pytest.approx(8.0, rel=2e-3)
    assert measure.lowpass_edge(frequency, lowpass) == pytest.approx(12.0, rel=2e-3)


def test_highpass_reference_is_five_times_the_edge():
    def response(frequency):
        # the G2 loop's pole droops the passband, so the reference must be the gain at five times the edge
        return np.abs(biquad(frequency, 8, "highpass") / (1 + 1j * frequency / 60))

    low, high = 4.0, 12.0
    for _ in range(60):
        middle = (low + high) / 2
        if response(middle) / response(5 * middle) < 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    frequency = np.logspace(-1, 3, 400)
    edge = measure.highpass_edge(frequency, response(frequency))
    assert edge == pytest.approx(low, rel=2e-3)
    assert abs(edge / measure.crossing(frequency, response(frequency) / response(frequency).max(),
                                       1 / math.sqrt(2), rising=True) - 1) > 0.01


def test_sweeps_that_miss_the_reference_fail():
    with pytest.raises(measure.MeasureError):
        frequency = np.logspace(0, np.log10(30), 100)
        measure.highpass_edge(frequency, np.abs(biquad(frequency, 8, "highpass")))
    with pytest.raises(measure.MeasureError):
        frequency = np.logspace(np.log10(3), 2, 100)
        measure.lowpass_edge(frequency, np.abs(biquad(frequency, 12, "lowpass")))


def test_swapped_section_is_refused():
    frequency = np.logspace(-1, 3, 400)
    with pytest.raises(measure.MeasureError):
        measure.highpass_edge(frequency, np.abs(biquad(frequency, 12, "lowpass")))
    with pytest.raises(measure.MeasureError):
        measure.lowpass_edge(frequency, np.abs(biquad(frequency, 8, "highpass")))


def test_response_without_crossing_fails():
    frequency = np.logspace(-1, 3, 100)
    with pytest.raises(measure.MeasureError):
        measure.highpass_edge(frequency, np.full_like(frequency, 0.5))


def test_phase_margin_of_the_ideal_two_integrator_loop():
    frequency = np.logspace(-1, 3, 800)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 8
    margin, crossing = measure.phase_margin(frequency, w0 ** 2 / (s * (s + math.sqrt(2) * w0)))
    assert margin == pytest.approx(65.53, abs=0.1)
    assert crossing == pytest.approx(0.6436 * 8, rel=1e-2)
    margin, _ = measure.phase_margin(frequency, w0 ** 2 / (s * (s + 0.5 * w0)))
    assert margin < 40


def test_best_code_minimises_the_larger_error():
    edges = {10: (7.0, 10.8), 11: (7.6, 11.6), 12: (8.1, 12.4), 13: (8.7, 13.1)}
    assert measure.best_code(edges) == 12
    edges = {11: (7.6, 11.4), 12: (8.3, 12.6)}
    assert measure.best_code(edges) == 11
    with pytest.raises(measure.MeasureError):
        measure.best_code({})


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, 2)


def test_phase_margin_of_a_loop_with_a_zero():
    frequency = np.logspace(-1, 3, 800)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 8
    # highpass loop broken at the second integrator: w0^2/s^2 + sqrt(2) w0/s
    margin, _ = measure.phase_margin(frequency, w0 ** 2 / s ** 2 + math.sqrt(2) * w0 / s)
    assert margin == pytest.approx(65.53, abs=0.1)


def test_section_edges_from_a_file(tmp_path):
    frequency = np.logspace(-1, 3, 400)
    highpass = np.abs(biquad(frequency, 8, "highpass"))
    lowpass = np.abs(biquad(frequency, 12, "lowpass"))
    path = tmp_path / "edges.txt"
    np.savetxt(path, np.column_stack([frequency, highpass, frequency, lowpass]))
    low, high = measure.section_edges(path)
    assert low == pytest.approx(8.0, rel=2e-3) and high == pytest.approx(12.0, rel=2e-3)
    np.savetxt(path, np.column_stack([frequency, lowpass, frequency, highpass]))
    with pytest.raises(measure.MeasureError):
        measure.section_edges(path)


VCD = """$date December 24, 2026 $end
$version ngspice 45 $end
$timescale 1 ns $end
$var wire 1 ! clk $end
$var wire 1 " cmpd $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1100701
1!
#16237218
x!
#16237288
1!
#20000000
z"
#20000100
0"
"""


def test_vcd_unknowns_at_their_times(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    found = measure.vcd_unknowns(path, ["clk", "cmpd"])
    assert found["clk"] == [pytest.approx(16.237218e-3)]
    assert found["cmpd"] == [pytest.approx(20e-3)]


def test_vcd_clean_signal_has_no_unknowns(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD.replace("x!", "0!"))
    assert measure.vcd_unknowns(path, ["clk"]) == {"clk": []}


def test_vcd_missing_garbled_or_without_signal_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.vcd_unknowns(tmp_path / "none.vcd", ["clk"])
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(VCD.replace("#20000000", "#2e7"))
    with pytest.raises(measure.MeasureError):
        measure.vcd_unknowns(garbled, ["clk"])
    headless = tmp_path / "headless.vcd"
    headless.write_text(VCD.replace("$enddefinitions $end\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.vcd_unknowns(headless, ["clk"])
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    with pytest.raises(measure.MeasureError):
        measure.vcd_unknowns(path, ["rst_n"])


def test_centre_code_where_the_edge_errors_balance():
    # errors +1% / -3% at code 10 and +3% / -1% at code 11 balance at 10.5
    edges = {10: (8.08, 11.64), 11: (8.24, 11.88), 12: (8.40, 12.12)}
    assert measure.centre_code(edges) == pytest.approx(10.5)
    # both edges 2% high at 12 and 0% at 11: the balance is at code 11 itself
    assert measure.centre_code({11: (8.0, 12.0), 12: (8.16, 12.24)}) == pytest.approx(11.0)


def test_centre_code_of_a_slow_filter_is_above_the_window_and_fails():
    with pytest.raises(measure.MeasureError):
        measure.centre_code({10: (7.0, 10.5), 11: (7.1, 10.6)})


def test_centre_code_needs_neighbouring_codes():
    with pytest.raises(measure.MeasureError):
        measure.centre_code({10: (8.0, 12.0)})
    with pytest.raises(measure.MeasureError):
        measure.centre_code({10: (7.9, 11.9), 12: (8.1, 12.1)})

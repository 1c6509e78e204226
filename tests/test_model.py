import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import hubal  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def close(value, rel=1e-6):
    """pytest.approx on a relative tolerance alone: its default absolute one would pass any picofarad."""
    return pytest.approx(value, rel=rel, abs=0)

GM = 1.3e-9
CA, CB = 36.5e-12, 18.25e-12       # CB/CA = 0.5, Q = 0.707
C3, C4 = 24.0e-12, 48.0e-12        # C3/C4 = 0.5, Q = 0.707


def ideal(ca=CA, cb=CB, c3=C3, c4=C4, **ota):
    return hubal.Filter.uniform(hubal.Ota(GM, **ota), {"h": 0.0, "a": ca, "b": cb, "p": c3, "vout": c4})


def textbook_highpass(gm, ca, cb):
    """Butterworth highpass: -3 dB at w0 = gm / sqrt(CA CB)."""
    return gm / (2 * math.pi * math.sqrt(ca * cb))


def textbook_lowpass(gm, c3, c4):
    """Butterworth lowpass with paired OTAs: -3 dB at w0 = 2 gm / sqrt(C3 C4)."""
    return 2 * gm / (2 * math.pi * math.sqrt(c3 * c4))


# ---------------------------------------------------------------------------------------------
# a known biquad


def test_ideal_edges_are_the_textbook_butterworth_figures():
    low, high = ideal().edges()
    assert low == pytest.approx(textbook_highpass(GM, CA, CB), rel=3e-3)
    assert high == pytest.approx(textbook_lowpass(GM, C3, C4), rel=3e-3)
    assert ideal().centre() == pytest.approx(math.sqrt(low * high))


def test_each_edge_follows_its_own_section_and_gm():
    low, high = ideal().edges()
    low2, high2 = ideal(ca=4 * CA, cb=4 * CB).edges()
    assert low2 == pytest.approx(low / 4, rel=3e-3) and high2 == pytest.approx(high, rel=1e-3)
    low3, high3 = ideal(c3=C3 / 2, c4=C4 / 2).edges()
    assert low3 == pytest.approx(low, rel=1e-3) and high3 == pytest.approx(2 * high, rel=3e-3)
    doubled = hubal.Filter.uniform(hubal.Ota(2 * GM), ideal().caps)
    assert doubled.edges() == pytest.approx((2 * low, 2 * high), rel=3e-3)


def test_ideal_sections_have_the_closed_form_responses():
    f = np.array([2.0, 8.0, 30.0])
    s = 2j * np.pi * f
    highpass = s ** 2 / (s ** 2 + s * GM / CB + GM ** 2 / (CA * CB))
    lowpass = 4 * GM ** 2 / (s ** 2 * C3 * C4 + s * C4 * 2 * GM + 4 * GM ** 2)
    model = ideal()
    assert np.allclose(model.highpass(f), highpass, rtol=1e-9)
    assert np.allclose(model.lowpass(f), lowpass, rtol=1e-9)


def test_the_lag_of_gm_enters_each_transconductance():
    tau = 2e-3
    f = np.array([3.0, 8.0, 12.0, 30.0])
    s = 2j * np.pi * f
    gm = GM / (1 + s * tau)
    ya, yb = s * CA, s * CB
    highpass = gm * ya * yb / (gm * ya * yb + gm * gm * (ya + gm))
    g = 2 * gm
    lowpass = g * g / ((s * C3 + g) * s * C4 + g * g)
    model = ideal(tau=tau)
    assert np.allclose(model.highpass(f), highpass, rtol=1e-9)
    assert np.allclose(model.lowpass(f), lowpass, rtol=1e-9)
    # the lag adds phase around each loop, which raises Q and so the lowpass edge
    assert model.edges()[1] > 1.01 * ideal().edges()[1]


# positions of OTA inputs and outputs on each node of the filter
INPUTS = {"h": 5, "a": 1, "b": 1, "p": 4, "vout": 2}
OUTPUTS = {"h": 2, "a": 1, "b": 1, "p": 4, "vout": 2}


def test_input_and_output_capacitance_load_their_nodes():
    ccm, cout = 0.4e-12, 0.3e-12
    f = hubal.sweep()
    loaded = ideal(ccm=ccm, cout=cout)
    caps = {node: value + ccm * INPUTS[node] + cout * OUTPUTS[node] for node, value in ideal().caps.items()}
    lumped = hubal.Filter.uniform(hubal.Ota(GM), caps)
    assert np.allclose(loaded.response(f), lumped.response(f), rtol=1e-9)
    # the same capacitance between the inputs, with one input on vcm, is the same load there
    assert ideal(cin=0.2e-12).edges() != pytest.approx(ideal().edges(), rel=1e-3)


# ---------------------------------------------------------------------------------------------
# a swapped section


def test_swapped_sections_give_swapped_edges():
    """A highpass tuned to 12 Hz and a lowpass to 8 Hz: each edge is still read from its own section,
    so the lower edge is the larger, and neither is sorted into place."""
    f_low, f_high = 8.0, 12.0
    scale_hp = f_low / f_high            # capacitors of the highpass shrink to move its edge up
    scale_lp = f_high / f_low
    model = ideal(ca=CA * scale_hp, cb=CB * scale_hp, c3=C3 * scale_lp, c4=C4 * scale_lp)
    low, high = model.edges()
    assert low == pytest.approx(textbook_highpass(GM, CA, CB) / scale_hp, rel=3e-3)
    assert high == pytest.approx(textbook_lowpass(GM, C3, C4) / scale_lp, rel=3e-3)
    assert low > high


def test_netlist_sections_in_either_order_read_the_same():
    caps, otas = hubal.filter_netlist((CASES / "filter.sp").read_text())
    caps2, otas2 = hubal.filter_netlist((CASES / "filter_reordered.sp").read_text())
    assert caps == caps2 and otas == otas2
    hubal.check_wiring(otas2)


def test_netlist_capacitors_from_the_kit_figures():
    caps, otas = hubal.filter_netlist((CASES / "filter.sp").read_text())
    hubal.check_wiring(otas)
    # CA 156 um square: 1.5 fF/um2 on the area and 40 aF/um on the perimeter, plus 100 fF of wire
    assert caps["a"] == close(1.5e-15 * 156.0 ** 2 + 40e-18 * 4 * 156.0 + 100e-15)
    assert caps["b"] == close(1.5e-15 * 110.3 ** 2 + 40e-18 * 4 * 110.3 + 100e-15)
    assert caps["vout"] == close(1.5e-15 * 180.0 ** 2 + 40e-18 * 4 * 180.0 + 150e-15 + 2e-12)
    assert caps["h"] == close(150e-15)
    wcs = hubal.kit_capacitors(".lib /x/cornerCAP.lib cap_wcs\n", CASES / "kit")
    assert (wcs.area, wcs.perimeter, wcs.wire) == close((1.65e-15, 40e-18, 1.1))
    caps_wcs, _ = hubal.filter_netlist((CASES / "filter.sp").read_text(), wcs)
    assert caps_wcs["h"] == close(165e-15)
    assert caps_wcs["a"] == close(1.65e-15 * 156.0 ** 2 + 40e-18 * 4 * 156.0 + 110e-15)


@pytest.mark.parametrize("case", ["filter_g3_noninverting.sp"])
def test_a_filter_wired_other_than_the_equations_is_refused(case):
    _, otas = hubal.filter_netlist((CASES / case).read_text())
    with pytest.raises(hubal.ModelError):
        hubal.check_wiring(otas)


# ---------------------------------------------------------------------------------------------
# passband gains above and below 1


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_highpass_gain_other_than_one_leaves_the_lower_edge(ratio):
    model = hubal.with_ota(ideal(), xg1=hubal.Ota(GM * ratio))
    low, high = model.edges()
    reference_low, reference_high = ideal().edges()
    assert low == pytest.approx(reference_low, rel=1e-6) and high == pytest.approx(reference_high, rel=1e-6)
    assert abs(model.highpass(np.array([200.0]))[0]) == pytest.approx(ratio, rel=2e-3)


def test_lowpass_gain_below_one_is_read_against_its_dc_gain():
    go = 0.1 * GM
    model = ideal(go=go)
    f = np.geomspace(0.01, 100, 20001)
    s = 2j * np.pi * f
    g = 2 * GM                                   # every lowpass stage is a pair
    yp = s * C3 + 2 * go + 2 * go + g
    yl = s * C4 + 2 * go
    lowpass = np.abs(g * g / (yp * yl + g * g))
    dc_gain = lowpass[0]
    assert dc_gain < 0.9
    expected = f[np.argmin(np.abs(lowpass / dc_gain - 1 / math.sqrt(2)))]
    assert model.edges()[1] == pytest.approx(expected, rel=3e-3)
    # read against 1 instead, the edge would sit far lower
    against_one = f[np.argmin(np.abs(lowpass - 1 / math.sqrt(2)))]
    assert against_one < 0.9 * expected


# ---------------------------------------------------------------------------------------------
# noise


def test_first_ota_noise_is_input_noise_through_the_whole_filter():
    vn = 8e-6
    model = hubal.with_ota(ideal(), xg1=hubal.Ota(GM, noise=vn))
    f = np.geomspace(*hubal.NOISE_BAND, 2000)
    expected = vn * math.sqrt(np.trapezoid(np.abs(model.response(f)) ** 2, f)) / model.peak_gain()
    assert model.noise() == pytest.approx(expected, rel=1e-9)


def test_noise_adds_in_power_over_the_instances():
    vn = 8e-6
    noisy = hubal.Ota(GM, noise=vn)
    one = hubal.with_ota(ideal(), xg6a=noisy).noise()
    both = hubal.with_ota(ideal(), xg6a=noisy, xg6b=noisy).noise()
    assert both == pytest.approx(math.sqrt(2) * one, rel=1e-9)
    everywhere = hubal.Filter.uniform(noisy, ideal().caps).noise()
    alone = [hubal.with_ota(ideal(), **{name: noisy}).noise() for name in hubal.WIRING]
    assert everywhere == pytest.approx(math.sqrt(sum(n * n for n in alone)), rel=1e-9)
    assert hubal.Filter.uniform(hubal.Ota(GM, noise=2 * vn), ideal().caps).noise() == pytest.approx(2 * everywhere)


# ---------------------------------------------------------------------------------------------
# the ota bench's figures


def test_ota_from_the_bench_log():
    ota = hubal.ota_from_log((CASES / "ota_typical.log").read_text())
    assert ota.gm == close(1.3701e-9) and ota.tau == close(216.25e-6)
    assert ota.go == close(0.2753e-12) and ota.cout == close(19.805e-15)
    assert ota.gin == close(3.4719e-12) and ota.cin == close(131.29e-15)
    assert ota.offset == close(16.406e-6) and ota.noise == close(7.6647e-6)


@pytest.mark.parametrize("case", ["ota_no_gm.log", "ota_garbled_gm.log", "ota_noise_off_band.log",
                                  "ota_negative_gm.log", "ota_nan_cin.log", "missing.log"])
def test_missing_or_garbled_ota_figures_fail(case):
    with pytest.raises((hubal.ModelError, FileNotFoundError)):
        hubal.ota_from_log((CASES / case).read_text())


@pytest.mark.parametrize("case", ["filter_no_cb.sp", "filter_cap_across.sp"])
def test_missing_or_misplaced_capacitor_fails(case):
    with pytest.raises(hubal.ModelError):
        hubal.filter_netlist((CASES / case).read_text())


def test_kit_figures_missing_fail():
    with pytest.raises(hubal.ModelError):
        hubal.kit_capacitors(".lib /x/cornerMOSlv.lib mos_tt\n", CASES / "kit")
    with pytest.raises(hubal.ModelError):
        hubal.kit_capacitors(".lib /x/cornerCAP.lib cap_nokit\n", CASES / "kit")


def test_an_ota_bias_ratio_moves_gm_and_lag_only():
    ota = hubal.ota_from_log((CASES / "ota_typical.log").read_text())
    moved = hubal.scaled(ota, 1.05)
    assert moved.gm == close(1.05 * ota.gm) and moved.tau == close(ota.tau / 1.05)
    assert (moved.go, moved.cin, moved.gin, moved.noise) == (ota.go, ota.cin, ota.gin, ota.noise)
    for factor in (0.0, -1.0, float("nan")):
        with pytest.raises(hubal.ModelError):
            hubal.scaled(ota, factor)


def test_a_filter_missing_an_ota_fails():
    with pytest.raises(hubal.ModelError):
        hubal.Filter({"xg1": hubal.Ota(GM)}, ideal().caps)
    with pytest.raises(hubal.ModelError):
        hubal.Filter.uniform(hubal.Ota(GM), {"h": 0.0, "a": CA, "b": CB, "p": C3})

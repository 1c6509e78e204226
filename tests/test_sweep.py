import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import hubal  # noqa: E402
import sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sweep"

GM = 1.3e-9
CR = 3.6e-12
DV = 15e-3
HALF = sweep.HALF_RAMP_CLOCKS / sweep.CLOCK_HZ


def linear_blocks(cp=0.0):
    """A replica of ideal linear OTAs and a DAC whose current is (1 + code) units, so that the ramp is
    8 GM DV HALF (1 + code) / (13 CR) with no parasitic capacitance."""
    v = np.linspace(-0.2, 0.2, 401)
    caps = {"h": 0.0, "a": 36.5e-12, "b": 18.25e-12, "p": 24e-12, "vout": 48e-12}
    return sweep.Blocks(
        filter=hubal.Filter.uniform(hubal.Ota(GM), caps), curve=(v, GM * v), ota_gm=0.01,
        ota_go=sweep.Spread(0.0, 0.0, 3), ota_offset=sweep.Spread(0.0, 1e-3, 3), chain=0.01,
        dac_low=sweep.Spread(1 / 13, 0.0, 3), dac_high=sweep.Spread(32 / 13, 0.0, 3),
        divide_low=sweep.Spread(1.0, 0.0, 3), divide_high=sweep.Spread(1.0, 0.0, 3),
        dv=sweep.Spread(DV, 0.0, 3), vth=sweep.Spread(0.15, 0.0, 3), trip=sweep.Spread(0.0, 0.0, 3),
        cr=sweep.Spread(CR, 0.0, 0), cp=cp)


def ramp_per_unit():
    return 4 * GM * DV * 2 * HALF / CR / 13


def channel_landing_at(code, blocks=None):
    """The nominal channel with its threshold halfway between the ramps at code and code + 1."""
    blocks = blocks or linear_blocks()
    channel = sweep.nominal_channel(blocks)
    return replace(channel, vth=ramp_per_unit() * (1 + code + 0.5))


# ---------------------------------------------------------------------------------------------
# the search


def test_ramp_is_the_two_halves_of_four_otas_on_cr():
    blocks = linear_blocks()
    channel = sweep.nominal_channel(blocks)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(4 * GM * DV * 2 * HALF / CR, rel=1e-9)
    assert sweep.ramp(blocks, channel, 25) == pytest.approx(26 * ramp_per_unit(), rel=1e-9)


def test_ramp_node_capacitance_loses_its_share_of_the_first_half():
    blocks = linear_blocks(cp=CR)
    channel = sweep.nominal_channel(blocks)
    charge = 4 * GM * DV * HALF * 13 / 13
    # first half shared by CR and Cp, then Cp reset and CR flipped onto the node: Q CR/(2CR)^2 + Q/(2CR)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(charge / (4 * CR) + charge / (2 * CR), rel=1e-9)
    # an offset of 2 mV on every replica OTA takes 8 mV of gm off the first half and adds it to the second
    offset = replace(channel, replica_offset=(2e-3,) * 4)
    first, second = 4 * GM * (DV - 2e-3) * HALF, 4 * GM * (DV + 2e-3) * HALF
    assert sweep.ramp(blocks, offset, 12) == pytest.approx(first / (4 * CR) + second / (2 * CR), rel=1e-9)


@pytest.mark.parametrize("code", [0, 1, 12, 20, 30, 31])
def test_a_threshold_just_above_a_code_lands_there(code):
    blocks = linear_blocks()
    assert sweep.calibrate(blocks, channel_landing_at(code, blocks)) == code


def test_a_replica_twice_as_fast_lands_lower():
    blocks = linear_blocks()
    channel = channel_landing_at(20, blocks)
    faster = replace(channel, replica_gm=(2.0,) * 4)
    # 2 (1 + c) < 21.5 holds up to c = 9
    assert sweep.calibrate(blocks, faster) == 9
    slower = replace(channel, replica_gm=(0.5,) * 4)
    assert sweep.calibrate(blocks, slower) == 31


def test_the_swap_cancels_the_replica_offset_of_linear_otas():
    blocks = linear_blocks()
    channel = sweep.nominal_channel(blocks)
    offset = replace(channel, replica_offset=(3e-3, -2e-3, 5e-3, 1e-3))
    assert sweep.ramp(blocks, offset, 17) == pytest.approx(sweep.ramp(blocks, channel, 17), rel=1e-12)


def test_a_late_comparator_keeps_one_more_code():
    blocks = linear_blocks()
    channel = channel_landing_at(15, blocks)
    assert sweep.calibrate(blocks, replace(channel, trip=ramp_per_unit())) == 16
    assert sweep.calibrate(blocks, replace(channel, trip=-ramp_per_unit())) == 14


def test_a_ramp_that_equals_the_threshold_clears_the_bit():
    assert sweep.search(lambda code: float(code), 16.0) == 15
    assert sweep.search(lambda code: float(code), 16.5) == 16


def test_the_tail_follows_the_dac_and_the_divider():
    blocks = linear_blocks()
    channel = replace(sweep.nominal_channel(blocks), chain=1.02, divide_low=0.9, divide_high=1.1)
    assert sweep.tail(blocks, channel, 12) == pytest.approx(1.02)
    assert sweep.tail(blocks, channel, 31) == pytest.approx(1.02 * 32 / 13 * 1.1)
    assert sweep.tail(blocks, channel, 0) == pytest.approx(1.02 / 13 * 0.9)


def test_filter_edges_follow_the_tail():
    blocks = linear_blocks()
    channel = sweep.nominal_channel(blocks)
    low, high = sweep.edges(blocks, channel, 12)
    low2, high2 = sweep.edges(blocks, replace(channel, chain=1.1), 12)
    assert (low2, high2) == pytest.approx((1.1 * low, 1.1 * high), rel=3e-3)


# ---------------------------------------------------------------------------------------------
# draws and statistics


def test_a_seed_gives_the_same_draw_twice():
    blocks = linear_blocks()
    first, second = sweep.draw(blocks, 5, 7), sweep.draw(blocks, 5, 7)
    assert first == second
    assert sweep.draw(blocks, 5, 8) != first
    assert len({channel.chain for channel in first}) == 5


def test_yield_needs_both_edges_and_counts_failures():
    assert sweep.within(7.25, 10.85) and sweep.within(8.75, 13.15)
    assert not sweep.within(7.15, 12.0) and not sweep.within(8.0, 13.25)
    assert not sweep.within(12.0, 8.0)
    result = sweep.summary([(8.0, 12.0), None, (7.0, 12.0), (8.1, 11.9)])
    assert (result.channels, result.failed, result.passed) == (4, 1, 2)
    assert result.yield_pct == pytest.approx(50.0)


def test_spread_is_the_same_in_either_order():
    edges = [(7.5, 11.0), (8.5, 13.0), (8.0, 12.0)]
    forward, backward = sweep.summary(edges), sweep.summary(edges[::-1])
    assert forward == backward
    assert forward.low == pytest.approx((8.0, 0.5, 7.5, 8.5))
    assert forward.high == pytest.approx((12.0, 1.0, 11.0, 13.0))


def test_no_channel_read_fails():
    with pytest.raises(sweep.SweepError):
        sweep.summary([None, None])


def test_sigma_interval_for_twenty_samples():
    low, high = sweep.sigma_interval(2.0, 20)
    assert low == pytest.approx(2.0 * math.sqrt(19 / 32.852)) and high == pytest.approx(2.0 * math.sqrt(19 / 8.907))
    with pytest.raises(sweep.SweepError):
        sweep.sigma_interval(2.0, 7)


# ---------------------------------------------------------------------------------------------
# the sample reader


def test_sample_reader_reads_nominal_and_samples():
    nominal, samples = sweep.read_values(CASES / "values.csv", "typical")
    assert nominal["ota"] == pytest.approx(1.37) and nominal["ladder"] == pytest.approx(15.4)
    assert samples["ladder", "dv_mv"] == pytest.approx([15.246, 15.4, 15.708])
    assert samples["comparator", "delay_mv"] == pytest.approx([0.8118, 0.82, 0.8364])
    assert set(samples) == {(bench, figure) for bench, figures in sweep.SAMPLED.items() for figure in figures}


@pytest.mark.parametrize("case", ["missing.csv", "values_garbled.csv", "values_short.csv",
                                  "values_no_nominal.csv", "values_cut.csv"])
def test_missing_or_garbled_samples_fail(case):
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / case, "typical")


def test_samples_of_another_corner_fail():
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / "values.csv", "fast_hot")


def test_replica_netlist_reads_cr_and_the_ramp_node_wire():
    text = """.subckt hubal_replica r t0 t1 pbias nbias ncas pcas vdd vss
xcr ca cb cap_cmim w=49.2u l=49.2u
xwr r vss cparasitic c=50f
xwa ra vss cparasitic c=30f
.ends hubal_replica
"""
    cr, area, wire = sweep.replica_netlist(text, hubal.CapCorner())
    assert area == pytest.approx(49.2 ** 2)
    assert cr == pytest.approx(1.5e-15 * 49.2 ** 2 + 40e-18 * 4 * 49.2)
    assert wire == pytest.approx(50e-15)
    with pytest.raises(sweep.SweepError):
        sweep.replica_netlist(text.replace("cap_cmim", "cap_nokit"), hubal.CapCorner())


def test_one_source_at_a_time_keeps_only_its_spread():
    blocks = replace(linear_blocks(), dv=sweep.Spread(DV, 1e-3, 3))
    alone = sweep.isolated(blocks, ("dv",))
    assert alone.dv.sigma == 1e-3 and alone.chain == 0.0 and alone.ota_gm == 0.0 and alone.ota_offset.sigma == 0.0
    spread = sweep.code_spread(blocks, 200, 3)
    # the ramp goes with dV (1 + code), so 1 mV on 15 mV moves 1 + code by a fifteenth
    units = 0.15 / ramp_per_unit()
    assert spread["ladder dV"] == pytest.approx(1e-3 / DV * units, rel=0.15)
    assert spread["CR"] < 1e-9 and spread["ladder Vth"] < 1e-9


def test_the_crossing_code_lies_between_the_truncated_code_and_the_next():
    blocks = linear_blocks()
    assert sweep.crossing(blocks, channel_landing_at(20, blocks)) == pytest.approx(20.5)


def test_a_reference_run_without_its_benches_fails():
    # the sweep's own samples hold no mismatch bench rows and no calibration or model logs
    with pytest.raises(sweep.SweepError):
        sweep.reference_mismatch(CASES)
    with pytest.raises(sweep.SweepError):
        sweep.reference_codes(CASES, "typical")
    with pytest.raises(sweep.SweepError):
        sweep.reference_model_error(CASES, "typical")

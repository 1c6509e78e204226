import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import hubal  # noqa: E402
import measure  # noqa: E402
import sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sweep"

GM = 1.3e-9
CR = 3.6e-12
DV = 7.5e-3
OTAS = 8
HALF = sweep.HALF_RAMP_CLOCKS / sweep.CLOCK_HZ
NO_LEAK = sweep.Leak((0.0,), (0.0,))


def linear_blocks(cp=0.0):
    """A replica of ideal linear OTAs and a DAC whose current is (1 + code) units, so that the ramp is
    8 GM DV 2 HALF (1 + code) / (13 CR) with no parasitic capacitance."""
    v = np.linspace(-0.2, 0.2, 401)
    caps = {"h": 0.0, "a": 36.5e-12, "b": 18.25e-12, "p": 24e-12, "vout": 48e-12}
    return sweep.Blocks(
        filter=hubal.Filter.uniform(hubal.Ota(GM), caps), curve=(v, GM * v), ota_gm=0.01,
        ota_go=sweep.Spread(0.0, 0.0, 3), step=(GM * DV, GM * DV, 0.0), step_cov=((0.0,) * 3,) * 3, step_dv=DV,
        chain=0.01, dac_low=sweep.Spread(1 / 13, 0.0, 3), dac_high=sweep.Spread(32 / 13, 0.0, 3),
        divide_low=sweep.Spread(1.0, 0.0, 3), divide_high=sweep.Spread(1.0, 0.0, 3),
        dv=sweep.Spread(DV, 0.0, 3), vth=sweep.Spread(0.15, 0.0, 3), trip=sweep.Spread(0.0, 0.0, 3),
        comparator_offset=sweep.Spread(0.0, 0.0, 3), cr=sweep.Spread(CR, 0.0, 0), replicas=OTAS, ip_tail=1.0,
        ota_tail=88e-12, cp={"wire": cp}, leak_switches=NO_LEAK, leak_comparator=NO_LEAK)


def ramp_per_unit():
    return OTAS * GM * DV * 2 * HALF / CR / 13


def channel_landing_at(code, blocks=None):
    """The nominal channel with its threshold halfway between the ramps at code and code + 1."""
    blocks = blocks or linear_blocks()
    channel = sweep.nominal_channel(blocks)
    return replace(channel, vth=ramp_per_unit() * (1 + code + 0.5))


def steps(pos, neg, zero=0.0):
    return ((pos, neg, zero),) * OTAS


# ---------------------------------------------------------------------------------------------
# the search


def test_ramp_is_the_two_halves_of_eight_otas_on_cr():
    blocks = linear_blocks()
    channel = sweep.nominal_channel(blocks)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(OTAS * GM * DV * 2 * HALF / CR, rel=1e-9)
    assert sweep.ramp(blocks, channel, 25) == pytest.approx(26 * ramp_per_unit(), rel=1e-9)
    assert sweep.ramp(blocks, channel, sweep.CODES)[[12, 25]] == pytest.approx([13, 26] * np.array(ramp_per_unit()))


def test_ramp_node_capacitance_loses_its_share_of_the_first_half():
    blocks = linear_blocks(cp=CR)
    channel = sweep.nominal_channel(blocks)
    charge = OTAS * GM * DV * HALF
    # first half shared by CR and Cp, then Cp reset and CR flipped onto the node: Q CR/(2CR)^2 + Q/(2CR)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(charge / (4 * CR) + charge / (2 * CR), rel=1e-9)
    # an offset current of 2 mV times gm on every replica OTA adds to the first half and takes from the second
    zero = 2e-3 * GM
    offset = replace(channel, replica_steps=steps(GM * DV, GM * DV, zero))
    first, second = OTAS * GM * (DV + 2e-3) * HALF, OTAS * GM * (DV - 2e-3) * HALF
    assert sweep.ramp(blocks, offset, 12) == pytest.approx(first / (4 * CR) + second / (2 * CR), rel=1e-9)


def test_each_half_takes_its_own_step_current():
    blocks = linear_blocks(cp=CR)
    channel = replace(sweep.nominal_channel(blocks), replica_steps=steps(2 * GM * DV, GM * DV))
    charge = OTAS * GM * DV * HALF
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(2 * charge / (4 * CR) + charge / (2 * CR), rel=1e-9)
    swapped = replace(channel, replica_steps=steps(GM * DV, 2 * GM * DV))
    assert sweep.ramp(blocks, swapped, 12) == pytest.approx(charge / (4 * CR) + 2 * charge / (2 * CR), rel=1e-9)


def test_a_constant_leak_cancels_without_cp_and_not_with_it():
    current = OTAS * GM * DV
    leak = sweep.Leak((0.0,), (0.1 * current,))
    blocks = replace(linear_blocks(), leak_switches=leak)
    channel = sweep.nominal_channel(blocks)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(2 * current * HALF / CR, rel=1e-9)
    # with Cp = CR: (I - l) T / (4 CR) + (I + l) T / (2 CR)
    blocks = replace(linear_blocks(cp=CR), leak_comparator=leak)
    expected = (0.9 * current) * HALF / (4 * CR) + (1.1 * current) * HALF / (2 * CR)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(expected, rel=1e-9)


def test_output_conductance_follows_the_exponential_of_each_half():
    # N go T / C = 0.5 gives a large droop, so that a wrong sign or a lost half shows
    capacitance = CR
    conductance = 0.5 * capacitance / HALF
    blocks = replace(linear_blocks(), ota_go=sweep.Spread(conductance / OTAS, 0.0, 3))
    channel = sweep.nominal_channel(blocks)
    current = OTAS * GM * DV
    droop = math.exp(-0.5)
    first = current / conductance * (1 - droop)
    expected = first * droop + current / conductance * (1 - droop)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(expected, rel=1e-7)
    assert expected < 2 * current * HALF / CR


def test_a_leak_is_read_at_the_ramp_node_voltage():
    current = OTAS * GM * DV
    # the switches draw nothing above t0 and push current into r below it, which shortens the ramp
    blocks = replace(linear_blocks(), leak_switches=sweep.Leak((-0.2, 0.0), (-0.1 * current, 0.0)))
    channel = sweep.nominal_channel(blocks)
    ideal = 2 * current * HALF / CR
    assert sweep.ramp(blocks, channel, 12) < ideal
    mirrored = replace(linear_blocks(), leak_switches=sweep.Leak((-0.2, 0.0), (0.1 * current, 0.0)))
    assert sweep.ramp(mirrored, channel, 12) > ideal
    # below t0 the first leak is a conductance of 0.5 I per volt, so only the second half droops
    conductance = 0.5 * current
    droop = math.exp(-conductance * HALF / CR)
    second = current * HALF / CR * droop + current / conductance * (1 - droop)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(second, rel=1e-7)


def test_the_channel_step_scales_the_bench_step_through_the_fold():
    blocks = linear_blocks()
    channel = replace(sweep.nominal_channel(blocks), dv=2 * DV)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(2 * sweep.ramp(blocks, sweep.nominal_channel(blocks), 12))
    # a tanh fold of 20 mV: the step current at 2 dV is tanh(0.75) / tanh(0.375) of that at dV
    v = np.linspace(-0.2, 0.2, 40001)
    folded = replace(blocks, curve=(v, GM * 0.02 * np.tanh(v / 0.02)))
    ratio = math.tanh(0.75) / math.tanh(0.375)
    plain = sweep.ramp(blocks, sweep.nominal_channel(blocks), 12)
    assert sweep.ramp(folded, channel, 12) == pytest.approx(ratio * plain, rel=1e-5)


def test_step_samples_leave_the_bias_chain_out():
    samples = {("ota", "tail_pa"): [80.0, 100.0, 120.0], ("ota", "step_pos_pa"): [8.0, 10.0, 12.0],
               ("ota", "step_neg_pa"): [8.0, 11.0, 12.0], ("ota", "iout_zero"): [0.8e-12, 0.0, -1.2e-12]}
    rows = sweep.step_samples(samples)
    assert rows[0] == pytest.approx([10e-12, 10e-12, 10e-12])
    assert rows[1] == pytest.approx([10e-12, 11e-12, 10e-12])
    assert rows[2] == pytest.approx([1e-12, 0.0, -1e-12])


@pytest.mark.parametrize("code", [0, 1, 12, 20, 30, 31])
def test_a_threshold_just_above_a_code_lands_there(code):
    blocks = linear_blocks()
    assert sweep.calibrate(blocks, channel_landing_at(code, blocks)) == code


def test_a_replica_twice_as_fast_lands_lower():
    blocks = linear_blocks()
    channel = channel_landing_at(20, blocks)
    faster = replace(channel, replica_steps=steps(2 * GM * DV, 2 * GM * DV))
    # 2 (1 + c) < 21.5 holds up to c = 9
    assert sweep.calibrate(blocks, faster) == 9
    slower = replace(channel, replica_steps=steps(GM * DV / 2, GM * DV / 2))
    assert sweep.calibrate(blocks, slower) == 31


def test_the_swap_cancels_the_replica_offset_of_linear_otas():
    blocks = linear_blocks()
    channel = sweep.nominal_channel(blocks)
    zeros = (3e-3, -2e-3, 5e-3, 1e-3, 0.0, -4e-3, 2e-3, 1e-3)
    offset = replace(channel, replica_steps=tuple((GM * DV, GM * DV, GM * zero) for zero in zeros))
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


def test_the_ip_tail_scales_the_replica_and_the_filter():
    blocks = replace(linear_blocks(), ip_tail=0.98)
    channel = sweep.nominal_channel(blocks)
    assert sweep.tail(blocks, channel, 31) == pytest.approx(0.98 * 32 / 13)
    assert sweep.ramp(blocks, channel, 12) == pytest.approx(0.98 * sweep.ramp(linear_blocks(), channel, 12), rel=1e-9)
    low, high = sweep.edges(blocks, channel, 12)
    low1, high1 = sweep.edges(linear_blocks(), channel, 12)
    assert (low, high) == pytest.approx((0.98 * low1, 0.98 * high1), rel=3e-3)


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


def test_each_replica_ota_draws_its_own_step_currents():
    blocks = linear_blocks()
    assert set(sweep.draw(blocks, 1, 7)[0].replica_steps) == {blocks.step}
    sigma = 0.02 * GM * DV
    spread = replace(blocks, step_cov=((sigma ** 2, 0.0, 0.0), (0.0, sigma ** 2, 0.0), (0.0, 0.0, 0.0)))
    rows = np.array([row for channel in sweep.draw(spread, 400, 7) for row in channel.replica_steps])
    assert len(set(map(tuple, rows))) == len(rows)
    assert np.std(rows[:, 0]) == pytest.approx(sigma, rel=0.05) and np.std(rows[:, 1]) == pytest.approx(sigma, rel=0.05)
    assert np.mean(rows[:, 0]) == pytest.approx(GM * DV, rel=2e-3) and np.all(rows[:, 2] == 0.0)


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


def test_sigma_interval_for_eight_samples():
    # chi-square with 7 degrees: 1.690 and 16.013 at 2.5% and 97.5%
    low, high = sweep.sigma_interval(2.0, 8)
    assert low == pytest.approx(2.0 * math.sqrt(7 / 16.013)) and high == pytest.approx(2.0 * math.sqrt(7 / 1.690))
    with pytest.raises(sweep.SweepError):
        sweep.sigma_interval(2.0, 7)


def test_sigma_interval_for_twenty_samples():
    low, high = sweep.sigma_interval(2.0, 20)
    assert low == pytest.approx(2.0 * math.sqrt(19 / 32.852)) and high == pytest.approx(2.0 * math.sqrt(19 / 8.907))
    with pytest.raises(sweep.SweepError):
        sweep.sigma_interval(2.0, 7)


def test_sigma_interval_for_fifty_samples_follows_the_chi_square_quantiles():
    # 49 degrees: 31.555 and 70.222
    low, high = sweep.sigma_interval(1.0, 50)
    assert low == pytest.approx(math.sqrt(49 / 70.222), rel=2e-3)
    assert high == pytest.approx(math.sqrt(49 / 31.555), rel=2e-3)


def test_code_error_spread_in_either_order():
    errors = [0, 1, -1, -2]
    after = [(8.0, 12.0), (8.0, 12.0), None, (7.1, 12.0)]
    forward = sweep.code_error(errors, after)
    backward = sweep.code_error(errors[::-1], after[::-1])
    assert forward == backward
    assert (forward.count, forward.low, forward.high) == (4, -2, 1)
    assert forward.mean == pytest.approx(-0.5) and forward.sigma == pytest.approx(math.sqrt(5 / 3))
    assert forward.within_one == pytest.approx(75.0) and forward.inside == pytest.approx(50.0)


@pytest.mark.parametrize("start", [0, 3, 12, 28, 31])
def test_the_best_code_is_found_from_any_start(start):
    blocks = linear_blocks()
    channel = replace(sweep.nominal_channel(blocks), chain=0.8)
    every = {code: sweep.edges(blocks, channel, code) for code in range(2 ** sweep.BITS)}
    best = measure.best_code({code: edge for code, edge in every.items() if edge is not None})
    assert 2 < best < 29
    assert sweep.best_code(blocks, channel, start) == best


# ---------------------------------------------------------------------------------------------
# the sample reader


def test_sample_reader_reads_nominal_and_samples():
    nominal, samples, left_out = sweep.read_values(CASES / "values.csv", "typical")
    assert left_out == {}
    assert nominal["ota"] == pytest.approx(1.37) and nominal["ladder"] == pytest.approx(15.4)
    assert samples["ladder", "dv_mv"] == pytest.approx([15.246, 15.4, 15.708])
    assert samples["comparator", "delay_mv"] == pytest.approx([0.8118, 0.82, 0.8364])
    assert samples["ota", "iout_zero"] == pytest.approx([-2.1e-12, 1.5e-12, 0.4e-12])
    assert samples["comparator", "cin_ff"] == pytest.approx([35.0, 36.2, 35.6])
    assert nominal["switches"] == pytest.approx(-0.0816)
    assert set(samples) == {(bench, figure) for bench, figures in sweep.SAMPLED.items() for figure in figures}


@pytest.mark.parametrize("case", ["missing.csv", "values_garbled.csv", "values_short.csv",
                                  "values_no_nominal.csv", "values_cut.csv", "values_no_switches.csv"])
def test_missing_or_garbled_samples_fail(case):
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / case, "typical")


def test_a_failed_sample_run_is_left_out_and_named():
    # signoff gives no ota rows when one sample fails; the reader takes the three good runs' logs
    nominal, samples, left_out = sweep.read_values(CASES / "failed_sample" / "values.csv", "typical")
    assert left_out == {"ota": {3: "Error: false operating point"}}
    assert samples["ota", "gm10_ns"] == pytest.approx([1.3563, 1.37, 1.3974])
    assert samples["ota", "step_neg_pa"] == pytest.approx([10.4, 10.0, 10.2])
    assert samples["ota", "iout_zero"] == pytest.approx([-2.1e-12, 1.5e-12, 0.4e-12])
    assert samples["ladder", "dv_mv"] == pytest.approx([15.246, 15.4, 15.708])


@pytest.mark.parametrize("change", ["figure", "run", "short"])
def test_a_garbled_missing_or_short_sample_run_fails(tmp_path, change):
    case = tmp_path / "case"
    shutil.copytree(CASES / "failed_sample", case)
    if change == "figure":
        log = case / "ota" / "typical_sample_2" / "run.log"
        log.write_text(log.read_text().replace("gout_ps", "gout"))
    elif change == "run":
        shutil.rmtree(case / "ota" / "typical_sample_2")
    else:
        log = case / "ota" / "typical_sample_4" / "run.log"
        log.write_text(log.read_text() + "Error: false operating point\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_values(case / "values.csv", "typical")


def test_samples_of_another_corner_fail():
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / "values.csv", "fast_hot")


REPLICA_TEXT = """.subckt hubal_replica r t0 t1 pbias nbias ncas pcas vdd vss
xo1 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xo2 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xo3 ra rb r pbias nbr ncas pcas vdd vss hubal_ota
xcr ca cb cap_cmim w=49.2u l=49.2u
xwr r vss cparasitic c=50f
xwa ra vss cparasitic c=30f
.ends hubal_replica
"""


def test_replica_netlist_reads_cr_the_ramp_node_wire_and_its_otas():
    cr, area, wire, otas = sweep.replica_netlist(REPLICA_TEXT, hubal.CapCorner())
    assert area == pytest.approx(49.2 ** 2)
    assert cr == pytest.approx(1.5e-15 * 49.2 ** 2 + 40e-18 * 4 * 49.2)
    assert wire == pytest.approx(50e-15)
    assert otas == 3


@pytest.mark.parametrize("change", [("cap_cmim", "cap_nokit"), ("xo2 ra rb r ", "xo2 ra rb rx "),
                                    ("hubal_ota", "hubal_nokit")])
def test_a_replica_netlist_without_cr_or_with_an_ota_off_r_fails(change):
    with pytest.raises(sweep.SweepError):
        sweep.replica_netlist(REPLICA_TEXT.replace(*change), hubal.CapCorner())


def test_one_source_at_a_time_keeps_only_its_spread():
    blocks = replace(linear_blocks(), dv=sweep.Spread(DV, 1e-3, 3))
    alone = sweep.isolated(blocks, ("dv",))
    assert alone.dv.sigma == 1e-3 and alone.chain == 0.0 and alone.ota_gm == 0.0
    assert np.all(np.array(sweep.isolated(replace(blocks, step_cov=((1e-26,) * 3,) * 3), ("dv",)).step_cov) == 0.0)
    spread = sweep.code_spread(blocks, 200, 3)
    # the ramp goes with dV (1 + code), so 1 mV on 15 mV moves 1 + code by a fifteenth
    units = 0.15 / ramp_per_unit()
    assert spread["ladder dV"] == pytest.approx(1e-3 / DV * units, rel=0.15)
    assert spread["CR"] < 1e-9 and spread["ladder Vth"] < 1e-9


def test_the_crossing_code_lies_between_the_truncated_code_and_the_next():
    blocks = linear_blocks()
    assert sweep.crossing(blocks, channel_landing_at(20, blocks)) == pytest.approx(20.5)


def test_the_centring_cr_puts_the_crossing_on_its_target():
    blocks = linear_blocks()
    channel = channel_landing_at(20, blocks)
    assert sweep.centring_cr(blocks, channel, 20.5) == pytest.approx(channel.cr, rel=1e-6)
    # a crossing one code higher needs a slower ramp, so a larger CR, by about one code's tail
    higher = sweep.centring_cr(blocks, channel, 21.5)
    assert 1.0 < higher / channel.cr < 1.1
    assert sweep.crossing(blocks, replace(channel, cr=higher)) == pytest.approx(21.5, abs=1e-6)


def test_a_centring_cr_out_of_reach_fails():
    blocks = linear_blocks()
    with pytest.raises(sweep.SweepError):
        sweep.centring_cr(blocks, channel_landing_at(20, blocks), 40.0)


def test_a_reference_run_without_its_benches_fails():
    # the sweep's own samples hold no mismatch bench rows and no calibration or model logs
    with pytest.raises(sweep.SweepError):
        sweep.reference_mismatch(CASES)
    with pytest.raises(sweep.SweepError):
        sweep.reference_codes(CASES, "typical")
    with pytest.raises(sweep.SweepError):
        sweep.reference_model_error(CASES, "typical")
    with pytest.raises(sweep.SweepError):
        sweep.reference_tail(CASES, "typical")
    with pytest.raises(sweep.SweepError):
        sweep.replica_ramp(CASES, "typical")


def test_the_ip_tail_is_the_model_bench_filter_tail_over_the_ota_bench_tail(tmp_path):
    folder = tmp_path / "model" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ota_tail_pa = 91.45\nfilter_tail_pa = 91.087\n")
    assert sweep.reference_tail(tmp_path, "fast_hot") == pytest.approx(91.087 / 91.45)
    (folder / "command.log").write_text("ota_tail_pa = 91.45\n")
    with pytest.raises(hubal.ModelError):
        sweep.reference_tail(tmp_path, "fast_hot")


def test_a_reference_figure_comes_from_the_first_folder_that_holds_it(tmp_path):
    held = tmp_path / "held" / "spec" / "calibration" / "typical"
    held.mkdir(parents=True)
    (held / "command.log").write_text("code_cal = 11\ncode_best = 12\n")
    empty = tmp_path / "empty"
    (empty / "spec").mkdir(parents=True)
    for folders in ([empty, tmp_path / "held"], [tmp_path / "held", empty]):
        codes, folder = sweep.from_any(folders, sweep.reference_codes, "typical")
        assert codes == (11, 12) and folder == tmp_path / "held"
    with pytest.raises(sweep.SweepError):
        sweep.from_any([empty], sweep.reference_codes, "typical")


# ---------------------------------------------------------------------------------------------
# transistor Monte Carlo


def test_montecarlo_reader_reads_each_corner_in_sample_order():
    found = sweep.read_montecarlo(CASES / "montecarlo")
    assert set(found) == {"typical", "fast_hot"}
    assert [sample["code_cal"] for sample in found["typical"]] == [11, 12, 10, 11]
    assert [sample["code_best"] for sample in found["fast_hot"]] == [16, 16, 16]
    assert found["typical"][3]["low_edge_hz"] == pytest.approx(7.1)
    typical = sweep.montecarlo_code_error(found["typical"])
    assert (typical.count, typical.low, typical.high) == (4, -2, 1)
    assert typical.mean == pytest.approx(-0.5) and typical.sigma == pytest.approx(math.sqrt(5 / 3))
    assert typical.within_one == pytest.approx(75.0) and typical.inside == pytest.approx(75.0)
    fast = sweep.montecarlo_code_error(found["fast_hot"])
    assert fast.mean == pytest.approx(0.0) and fast.sigma == pytest.approx(1.0) and fast.inside == pytest.approx(100.0)


def test_montecarlo_folders_of_one_corner_each_are_joined(tmp_path):
    # make montecarlo writes a folder a corner: split the case in two and read both
    table = (CASES / "montecarlo" / "spec" / "values.csv").read_text().splitlines()
    for corner in ("typical", "fast_hot"):
        folder = tmp_path / corner / "spec"
        folder.mkdir(parents=True)
        kept = [line for line in table[1:] if line.split(",")[1].startswith(corner)]
        (folder / "values.csv").write_text("\n".join([table[0]] + kept) + "\n")
    joined = sweep.read_montecarlo_folders([tmp_path / "fast_hot", tmp_path / "typical"])
    assert joined == sweep.read_montecarlo(CASES / "montecarlo")


def test_montecarlo_samples_of_one_corner_in_two_folders_fail():
    with pytest.raises(sweep.SweepError):
        sweep.read_montecarlo_folders([CASES / "montecarlo", CASES / "montecarlo"])


@pytest.mark.parametrize("case", ["montecarlo_absent", "montecarlo_garbled", "montecarlo_no_figure",
                                  "montecarlo_error_mismatch", "montecarlo_no_rows", "montecarlo_wrong_where"])
def test_an_absent_or_garbled_montecarlo_folder_fails(case):
    with pytest.raises(sweep.SweepError):
        sweep.read_montecarlo(CASES / case)


def test_the_replica_bench_ramp_is_read_and_a_stalled_one_fails(tmp_path):
    folder = tmp_path / "spec" / "replica" / "typical"
    folder.mkdir(parents=True)
    log = "first_half_mv = 76.0\nflip_mv = 71.9\nramp_mv = 150.1\ntail_pa = 87.6\n"
    (folder / "run.log").write_text(log)
    assert sweep.replica_ramp(tmp_path, "typical") == pytest.approx(
        {"first_half_mv": 76.0, "flip_mv": 71.9, "ramp_mv": 150.1, "tail_pa": 87.6})
    (folder / "run.log").write_text(log.replace("76.0", "137.3").replace("150.1", "129.4").replace("71.9", "129.6"))
    with pytest.raises(sweep.SweepError):
        sweep.replica_ramp(tmp_path, "typical")


def write_replica_runs(root, ramps, nominal=(150.0, 90.0)):
    """A replica bench folder: its nominal run and one sample run a (ramp_mv, tail_pa) pair."""
    def write(folder, ramp, tail):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"first_half_mv = {ramp / 2}\nflip_mv = {ramp / 2 - 2}\n"
                                        f"ramp_mv = {ramp}\ntail_pa = {tail}\n")
    write(root / "spec" / "replica" / "typical", *nominal)
    for number, (ramp, tail) in enumerate(ramps, start=1):
        write(root / "spec" / "replica" / f"typical_sample_{number}", ramp, tail)


def test_replica_samples_give_the_ramp_over_its_tail_against_nominal(tmp_path):
    # the second sample's tail is 10% high with its ramp, so its factor is 1: the chain divides out
    write_replica_runs(tmp_path, [(120.0, 90.0), (165.0, 99.0), (150.0, 90.0)])
    ramp, failed = sweep.replica_samples(tmp_path, "typical")
    assert failed == {}
    assert ramp.count == 3 and ramp.nominal == pytest.approx((0.8 + 1.0 + 1.0) / 3)
    assert ramp.sigma == pytest.approx(np.std([0.8, 1.0, 1.0], ddof=1))


def test_replica_samples_short_or_garbled_fail(tmp_path):
    write_replica_runs(tmp_path / "short", [(120.0, 90.0), (165.0, 99.0)])
    with pytest.raises(sweep.SweepError):
        sweep.replica_samples(tmp_path / "short", "typical")
    write_replica_runs(tmp_path / "garbled", [(120.0, 90.0), (165.0, 99.0), (150.0, 90.0)])
    log = tmp_path / "garbled" / "spec" / "replica" / "typical_sample_2" / "run.log"
    log.write_text(log.read_text().replace("tail_pa", "tail"))
    with pytest.raises(sweep.SweepError):
        sweep.replica_samples(tmp_path / "garbled", "typical")


def test_a_slow_replica_factor_raises_the_crossing_and_the_otas_keep_the_nominal_step():
    blocks = linear_blocks()
    channel = channel_landing_at(20, blocks)
    slow = replace(channel, replica_factor=0.5)
    # half the ramp per unit: the crossing at (1 + c) / 2 = 21.5 units sits at code 42, beyond the DAC
    assert sweep.crossing(blocks, slow) > 31
    assert sweep.ramp(blocks, slow, 20) == pytest.approx(sweep.ramp(blocks, channel, 20) / 2)
    sampled = sweep.with_replica_samples(replace(blocks, step_cov=((1e-26,) * 3,) * 3),
                                         sweep.Spread(0.97, 0.05, 8), {2: "Error: x"})
    drawn = sweep.draw(sampled, 2000, 3)
    assert all(item.replica_steps == steps(GM * DV, GM * DV) for item in drawn[:20])
    factors = [item.replica_factor for item in drawn]
    assert np.mean(factors) == pytest.approx(0.97, abs=0.005) and np.std(factors) == pytest.approx(0.05, rel=0.1)
    assert sampled.left_out == {"replica": {2: "Error: x"}}
    assert sampled.step_cov == ((1e-26,) * 3,) * 3


def test_a_calibration_run_stopped_after_its_search_gives_its_code_alone(tmp_path):
    folder = tmp_path / "calibration" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("op_code9_pref_v = 0.78556\n")
    with pytest.raises(sweep.SweepError):
        sweep.reference_codes(tmp_path, "slow_cold")
    (folder / "search.log").write_text("code_cal = 1.3000000000e+01\n")
    assert sweep.reference_codes(tmp_path, "slow_cold") == (13, None)
    (folder / "search.log").write_text("code_cal = 1.2500000000e+01\n")
    with pytest.raises(sweep.SweepError):
        sweep.reference_codes(tmp_path, "slow_cold")
    (folder / "command.log").write_text("code_cal = 12\ncode_best = 11\n")
    assert sweep.reference_codes(tmp_path, "slow_cold") == (12, 11)

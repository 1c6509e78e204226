import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
import logic_leak  # noqa: E402
import stability  # noqa: E402


def test_values_reads_printed_figures():
    log = "time_ms = 5.4521e+01\ncode_cal = 1.2000000000e+01\nnoise = 3\n"
    assert deck.values(log, "time_ms", "code_cal") == {"time_ms": 54.521, "code_cal": 12.0}


def test_values_missing_or_garbled_fails():
    with pytest.raises(deck.RunError):
        deck.values("time_ms = 5\n", "code_cal")
    with pytest.raises(deck.RunError):
        deck.values("code_cal = nan-ish\n", "code_cal")


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(deck.RunError):
        deck.environment()


def test_expand_inlines_each_include_once(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "a.inc").write_text("* a\n.include $ROOT/b.inc\nra x 0 1\n")
    (tmp_path / "b.inc").write_text("* b\nrb y 0 1\n")
    text = deck.expand("* top\n.include $ROOT/a.inc\n.include $ROOT/b.inc\n")
    assert text.count("rb y 0 1") == 1 and "ra x 0 1" in text and "$ROOT" not in text
    with pytest.raises(deck.RunError):
        deck.expand(".include $ROOT/missing.inc\n")


FILTER = """.subckt hubal_filter vinp vinn vcm vout h vdd vss
xg2 b h h vdd vss hubal_ota
xg5a h vout p vdd vss hubal_ota
xg5b h vout p vdd vss hubal_ota
.ends hubal_filter"""


def test_opened_moves_only_the_named_pins():
    text = stability.opened(FILTER, ["xg5a", "xg5b"], 1, "vout")
    assert "xg5a h tp p" in text and "xg5b h tp p" in text and "xg2 b h h" in text
    assert text.splitlines()[0].endswith(" tp")
    text = stability.opened(FILTER, ["xg2"], 0, "b")
    assert "xg2 tp h h" in text and text.splitlines()[0].endswith(" tp b")


def test_opened_refuses_a_wrong_net():
    with pytest.raises(deck.RunError):
        stability.opened(FILTER, ["xg2"], 0, "h")


CELLS = """.subckt hubal_ota inp inn out vdd vss
XM1 a1 inp ts ts sg13_lv_pmos w=10u l=10u
.ends
.subckt hubal_bias iref itune nbias vdd vss
XMRS1_1 replica nbias rsl vss sg13_lv_nmos w=0.4u l=10u
XMF_1 vdd replica mf_1 vss sg13_lv_nmos w=0.3u l=10u
XMF_2 mf_1 replica nbias vss sg13_lv_nmos w=0.3u l=10u
.ends
"""


def test_opened_bias_moves_only_the_follower_gates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    lines = stability.opened_bias(netlist).splitlines()
    assert lines[0] == ".subckt hubal_bias_open iref itune nbias vdd vss tp replica"
    assert "XMF_1 vdd tp mf_1 vss sg13_lv_nmos w=0.3u l=10u" in lines
    assert "XMF_2 mf_1 tp nbias vss sg13_lv_nmos w=0.3u l=10u" in lines
    assert "XMRS1_1 replica nbias rsl vss sg13_lv_nmos w=0.4u l=10u" in lines
    assert lines[-1] == ".ends hubal_bias_open" and not any("hubal_ota" in line for line in lines)


def test_opened_bias_without_a_follower_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("XMF_1 vdd replica", "XMF_1 vdd other"))
    with pytest.raises(deck.RunError):
        stability.opened_bias(netlist)
    netlist.write_text(CELLS.replace("XMF_1", "XMG_1").replace("XMF_2", "XMG_2"))
    with pytest.raises(deck.RunError):
        stability.opened_bias(netlist)


def test_nbias_loads_put_every_sink_on_the_named_gate():
    # every OTA of the filter and the replica hangs its sinks on nbias: ten and four
    spice = Path(__file__).resolve().parents[1] / "spice"
    otas = sum(line.split()[-1:] == ["hubal_ota"] for name in ("hubal_filter.sp", "hubal_replica.sp")
               for line in (spice / name).read_text().splitlines() if line.lower().startswith("x"))
    lines = stability.nbias_loads("nbcopy").splitlines()
    assert len(lines) == stability.NBIAS_LOADS == otas == 14
    assert all(line.split()[5] == "nbcopy" and line.split()[4] == "pbias" for line in lines)
    assert lines[0].startswith("xload0 ") and lines[-1].startswith("xload13 ")


HELD_SEEDS = """.nodeset v(nbias)=0.3499
.nodeset v(nbcopy)=0.3499
.nodeset v(replica)=0.679
.nodeset v(tp)=0.679
.nodeset v(xload3.sl)=0.169"""


def test_seeds_drop_only_the_copy_of_nbias():
    lines = stability.seeds(HELD_SEEDS).splitlines()
    assert len(lines) == 4 and not any("nbcopy" in line for line in lines)
    assert ".nodeset v(xload3.sl)=0.169" in lines and ".nodeset v(nbias)=0.3499" in lines


@pytest.mark.parametrize("node", ["nbias", "replica", "tp"])
def test_seeds_without_a_loop_node_fail(node):
    text = "\n".join(line for line in HELD_SEEDS.splitlines() if f"v({node})=" not in line)
    with pytest.raises(deck.RunError):
        stability.seeds(text)


def test_check_loop_point_accepts_a_closed_loop():
    found = stability.check_loop_point("follower_v = 3.29e-01\nloop_dc_v = 2.0e-07\n")
    assert found == {"follower_v": 0.329, "loop_dc_v": 2e-7}


@pytest.mark.parametrize("log", [
    "follower_v = -5.02e-02\nloop_dc_v = 0\n",
    "follower_v = 3.29e-01\nloop_dc_v = 2.0e-03\n",
    "follower_v = 3.29e-01\nloop_dc_v = -2.0e-03\n",
    "follower_v = 3.29e-01\n",
    "follower_v = garbled\nloop_dc_v = 0\n",
])
def test_check_loop_point_refuses_a_false_or_missing_point(log):
    with pytest.raises(deck.RunError):
        stability.check_loop_point(log)


def test_command_exits_1_with_the_reason(capsys):
    def failing():
        raise deck.RunError("no crossing")

    with pytest.raises(SystemExit) as exit_info:
        deck.command("bench", failing)
    assert exit_info.value.code == 1
    assert "bench: no crossing" in capsys.readouterr().err


HELD = {"xtop.pref": 0.786, "xtop.itune": 0.285, "xtop.pbias": 0.794, "xtop.nbias": 0.172, "xtop.ncas": 0.375,
        "xtop.pcas": 0.747}


def solved_log(shift=0.0, diode=9.986e-9, note=""):
    lines = [f"v({node}) = {value + (shift if node == 'xtop.pbias' else 0.0):.6e}" for node, value in HELD.items()]
    lines += [f"{name.format(prefix='xtop.')} = {diode / len(deck.IREF_DIODE):.6e}" for name in deck.IREF_DIODE]
    return note + "\n".join(lines) + "\n"


def test_check_op_accepts_the_held_point(capsys):
    report = deck.check_op(solved_log(), HELD, "xtop.")
    assert report["op_iref_diode_na"] == pytest.approx(9.986)
    assert "op_pbias_v = 0.794" in capsys.readouterr().out


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_check_op_refuses_a_bias_line_away_from_the_held_point(shift):
    with pytest.raises(deck.RunError):
        deck.check_op(solved_log(shift=shift), HELD, "xtop.")


@pytest.mark.parametrize("diode", [0.31e-9, 20e-9])
def test_check_op_refuses_a_reference_diode_off_its_current(diode):
    # 0.31 nA in the diode against 10 nA from the source is the false point of a transient fallback
    with pytest.raises(deck.RunError):
        deck.check_op(solved_log(diode=diode), HELD, "xtop.")


def test_check_op_refuses_a_transient_fallback_and_a_missing_line():
    with pytest.raises(deck.RunError):
        deck.check_op(solved_log(note="Note: Transient op started\nNote: Transient op finished successfully\n"),
                      HELD, "xtop.")
    with pytest.raises(deck.RunError):
        deck.check_op(solved_log().replace("v(xtop.nbias)", "v(xtop.other)"), HELD, "xtop.")
    with pytest.raises(deck.RunError):
        deck.check_op(solved_log(), {k: v for k, v in HELD.items() if k != "xtop.ncas"}, "xtop.")


def test_with_nodesets_goes_ahead_of_the_control_section():
    body = "r1 a 0 1\n.control\nop\n.endc\n"
    text = deck.with_nodesets(body, ".nodeset v(a)=0.5")
    assert text.index(".nodeset") < text.index(".control")
    with pytest.raises(deck.RunError):
        deck.with_nodesets("r1 a 0 1\n", ".nodeset v(a)=0.5")


LOGIC_CELLS = """.SUBCKT hubal_cal clk rst_n VDD VSS
X0 code_2_ 1 VDD VSS sg13g2_inv_1
X1 done clk 5 rst_n VDD VSS sg13g2_dfrbpq_1
X2 1 clk 6 rst_n VDD VSS sg13g2_dfrbpq_1
X3 phase_1_ clk 7 rst_n VDD VSS sg13g2_dfrbpq_1
.ENDS hubal_cal
"""


def test_parse_state_splits_buses_from_the_lsb():
    state = logic_leak.parse_state("phase=010 code=11100\ndone=1 pd=0\n")
    assert state["phase_1_"] == 1 and state["phase_0_"] == 0 and state["phase_2_"] == 0
    assert [state[f"code_{index}_"] for index in range(5)] == [0, 0, 1, 1, 1]


@pytest.mark.parametrize("text", ["done=0 code=111", "code=1x1 done=1", "no done\n", "code=111\n"])
def test_parse_state_refuses_unknown_or_unfinished(text):
    with pytest.raises(deck.RunError):
        logic_leak.parse_state(text)


def test_flop_conditions_take_named_and_inverted_outputs():
    text = logic_leak.flop_conditions(LOGIC_CELLS, {"done": 1, "code_2_": 1, "phase_1_": 0}, 1.2)
    lines = text.splitlines()
    assert len(lines) == 3
    assert "v(xcal.done)=1.2 v(xcal.x1.net5)=1.2" in lines[0] and "v(xcal.x1.net1)=0.0" in lines[0]
    # X2 stores code_2_ inverted, so its output starts low
    assert "v(xcal.1)=0.0" in lines[1] and "v(xcal.x2.net2)=1.2" in lines[1]
    assert "v(xcal.phase_1_)=0.0" in lines[2] and "v(xcal.x3.clkneg)=1.2" in lines[2]


def test_flop_conditions_refuse_a_flop_without_a_register():
    with pytest.raises(deck.RunError):
        logic_leak.flop_conditions(LOGIC_CELLS, {"done": 1, "phase_1_": 0}, 1.2)
    with pytest.raises(deck.RunError):
        logic_leak.flop_conditions(LOGIC_CELLS.replace("dfrbpq", "dlhq"), {"done": 1}, 1.2)


ROUTED_CELLS = """.SUBCKT hubal_cal clk rst_n code_2_ done VDD VSS
X0 net4 clknet_0_clk d0 rst_n VDD VSS sg13g2_dfrbpq_1
X1 done net4 VDD VSS sg13g2_buf_1
X2 _005_ clknet_0_clk d1 rst_n VDD VSS sg13g2_dfrbpq_1
X3 net6 _005_ VDD VSS sg13g2_inv_1
X4 code_2_ net6 VDD VSS sg13g2_buf_1
X5 _NC1 clknet_0_clk VDD VSS sg13g2_inv_1
.ENDS
"""


def test_flop_conditions_follow_the_flows_buffers_and_inverters():
    # the flow's port buffers: done through a buffer, code_2_ stored inverted ahead of an inverter and a buffer
    lines = logic_leak.flop_conditions(ROUTED_CELLS, {"done": 1, "code_2_": 1}, 1.2).splitlines()
    assert len(lines) == 2
    assert "v(xcal.net4)=1.2" in lines[0] and "v(xcal.x0.net1)=0.0" in lines[0]
    assert "v(xcal._005_)=0.0" in lines[1] and "v(xcal.x2.net2)=1.2" in lines[1]


def test_check_done_compares_with_the_rtl_state():
    state = logic_leak.parse_state("code=11111 done=1 pd=1")
    logic_leak.check_done({"code_final": 31.0, "done_level": 1.0, "pd_level": 1.0}, state)
    for found in ({"code_final": 27.0, "done_level": 1.0, "pd_level": 1.0},
                  {"code_final": 31.0, "done_level": 0.0, "pd_level": 1.0},
                  {"code_final": 31.0, "done_level": 1.0, "pd_level": 0.02}):
        with pytest.raises(deck.RunError):
            logic_leak.check_done(found, state)

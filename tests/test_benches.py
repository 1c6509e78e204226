import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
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


def test_command_exits_1_with_the_reason(capsys):
    def failing():
        raise deck.RunError("no crossing")

    with pytest.raises(SystemExit) as exit_info:
        deck.command("bench", failing)
    assert exit_info.value.code == 1
    assert "bench: no crossing" in capsys.readouterr().err

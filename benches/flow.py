#!/usr/bin/env python3
"""Route violations and slack of the flow's build of hubal_cal (rtl/flow.sh).

We time the final netlist and SPEF again in OpenSTA, one session a corner with only that corner's
Liberty loaded, as the flow's own two-corner session can mix them. Setup includes recovery and hold
includes removal.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
BUILD = deck.ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "ihp-sg13g2" / "hubal_cal" / "base"
LOGS = BUILD / "logs" / "ihp-sg13g2" / "hubal_cal" / "base"
REPORTS = BUILD / "reports" / "ihp-sg13g2" / "hubal_cal" / "base"
SDC = deck.ROOT / "rtl" / "flow" / "constraint.sdc"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SECTIONS = ("annotation", "setup", "hold", "check")

STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design hubal_cal
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "==== annotation"
report_parasitic_annotation -report_unannotated
puts "==== setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "==== hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "==== check"
check_setup -verbose
puts "==== end"
"""

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)")
ROUTED = "[INFO DRT-0198] Complete detail routing."


def sections(text):
    """The text between '==== NAME' markers, by name; every expected section must be there."""
    found = {}
    for match in re.finditer(r"^==== (\w+)\n(.*?)(?=^==== )", text, re.MULTILINE | re.DOTALL):
        found[match.group(1)] = match.group(2)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise deck.RunError("the timing report has no section " + ", ".join(missing))
    return found


def worst_slack(section, label):
    """The least slack of the paths reported in one section."""
    slacks = [float(value) for value, _ in SLACK.findall(section)]
    if not slacks:
        raise deck.RunError(f"no {label} slack in the timing report")
    return min(slacks)


def check_annotation(section):
    """Every driver that switches is annotated; the tree's dummy loads (clkload*) drive nothing."""
    if not re.search(r"Found \d+ unannotated drivers", section):
        raise deck.RunError("the timing report does not say how many drivers the SPEF annotates")
    unannotated = re.search(r"Found \d+ unannotated drivers\.\n(.*?)(?:Found|\Z)", section, re.DOTALL)
    names = unannotated.group(1).split() if unannotated else []
    stray = [name for name in names if not name.startswith("clkload")]
    if stray:
        raise deck.RunError("the SPEF leaves drivers unannotated: " + " ".join(stray))


def parse_timing(text, corner):
    """Setup and hold slack of one corner's report, in ns."""
    found = sections(text)
    check_annotation(found["annotation"])
    if found["check"].strip():
        raise deck.RunError(f"check_setup at the {corner} corner: {found['check'].strip()}")
    return {f"setup_slack_{corner}_ns": worst_slack(found["setup"], f"{corner} setup"),
            f"hold_slack_{corner}_ns": worst_slack(found["hold"], f"{corner} hold")}


def parse_route(log, drc_report):
    """Violations left by the detailed router: its last count, and the entries of its DRC report."""
    if ROUTED not in log:
        raise deck.RunError("the route log does not say that detailed routing completed")
    counts = VIOLATIONS.findall(log[:log.index(ROUTED)])
    if not counts:
        raise deck.RunError("the route log has no violation count")
    return max(int(counts[-1]), drc_report.count("violation type:"))


def need(path):
    if not path.is_file():
        raise deck.RunError(f"{path}: no such file (run make flow)")
    return path


def time_corner(corner, folder):
    """Run OpenSTA at one corner in the folder; returns its report's text."""
    script = Path(folder) / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=need(FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]),
                                        netlist=need(RESULTS / "6_final.v"), spef=need(RESULTS / "6_final.spef"),
                                        sdc=need(SDC)))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (Path(folder) / f"sta_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise deck.RunError(f"OpenSTA failed at the {corner} corner, see sta_{corner}.log")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench_")
    need(RESULTS / "6_final.odb")
    figures = {"route_violations": parse_route(need(LOGS / "5_2_route.log").read_text(),
                                               need(REPORTS / "5_route_drc.rpt").read_text())}
    for corner in ("slow", "fast"):
        figures.update(parse_timing(time_corner(corner, folder), corner))
    print(f"route_violations = {figures['route_violations']}")
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    deck.command("flow", main)

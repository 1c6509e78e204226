#!/usr/bin/env python3
"""The whole IP from a supply ramp: calibration, selectivity and supply current with the logic's leakage."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import logic_leak  # noqa: E402
import measure  # noqa: E402

WINDOW = (0.6, 1.6)


def body(path):
    """A plain deck of ours without its title line and its .end."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def main():
    env = deck.environment()
    folder = Path(env["dir"])

    log = deck.run("top", deck.compose("hubal_top from a supply ramp", body(deck.ROOT / "benches" / "top.sp"),
                                       env, stdcells=True), folder)
    found = deck.values(log, "time_ms", "code_cal", "idd_analog_na")

    # the logic's kit-cell netlist in its done state, at the same corner
    leak = logic_leak.measure(env, folder)
    logic = leak["idd_na"]

    time, (vout,) = measure.read_wrdata(folder / "top_vout.txt", 1)
    selectivity = measure.selectivity_db(time, vout, *WINDOW)

    print(f"selectivity_db = {selectivity:.3f}")
    for tone in (1.0, 10.0, 60.0):
        print(f"out_{tone:g}hz_uv = {measure.tone_amplitude(time, vout, tone, *WINDOW) * 1e6:.3f}")
    print(f"time_ms = {found['time_ms']:.3f}")
    print(f"code_cal = {round(found['code_cal'])}")
    print(f"idd_analog_na = {found['idd_analog_na']:.3f}")
    print(f"idd_logic_na = {logic:.3f}")
    print(f"idd_logic_clocked_na = {leak['idd_clocked_na']:.3f}")
    print(f"idd_na = {found['idd_analog_na'] + logic:.3f}")


if __name__ == "__main__":
    deck.command("top", main, measure.MeasureError)

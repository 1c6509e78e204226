#!/usr/bin/env python3
"""The whole IP: a search from a supply ramp with the logic, then selectivity and supply current at its code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import deck  # noqa: E402
import logic_leak  # noqa: E402
import measure  # noqa: E402

WINDOW = (0.6, 1.6)

TONES = """
{params}
.include {root}/benches/common/held.inc

* 1, 10 and 60 Hz at 6 mVpp differential each, through 100 kohm on each input
vp1 p1 vcm sin(0 1.5m 1)
vp2 p2 p1 sin(0 1.5m 10)
vp3 p3 p2 sin(0 1.5m 60)
vn1 n1 vcm sin(0 -1.5m 1)
vn2 n2 n1 sin(0 -1.5m 10)
vn3 n3 n2 sin(0 -1.5m 60)
rinp p3 vinp 100k
rinn n3 vinn 100k

.control
{probe}
save vout vdd#branch
tran 1m 1.6 0 200u
meas tran idd_analog avg vdd#branch from=0.6 to=1.6
let idd_analog_na = -idd_analog * 1e9
print idd_analog_na
linearize vout
wrdata top_vout.txt vout
rusage time
.endc
"""


def main():
    env = deck.environment()
    folder = Path(env["dir"])

    # The search runs with the logic from a supply ramp. After done the clock stops and the logic holds
    # its outputs, so the tones run on the IP with those outputs as static levels, from its operating
    # point, which lets the long window use 200 us steps where the search needs 10 us.
    found, code = calibration.search(env, folder)
    body = TONES.format(params=deck.code_params(code, float(env["vdd"])), root=deck.ROOT,
                        probe=deck.op_probe("xtop."))
    log, _ = deck.small_signal("tones", "hubal_top at its calibrated code, three tones", body, env, folder)
    analog = deck.values(log, "idd_analog_na")["idd_analog_na"]
    leak = logic_leak.measure(env, folder)

    time, (vout,) = measure.read_wrdata(folder / "top_vout.txt", 1)
    print(f"selectivity_db = {measure.selectivity_db(time, vout, *WINDOW):.3f}")
    for tone in (1.0, 10.0, 60.0):
        print(f"out_{tone:g}hz_uv = {measure.tone_amplitude(time, vout, tone, *WINDOW) * 1e6:.3f}")
    print(f"time_ms = {found['time_ms']:.3f}")
    print(f"code_cal = {code}")
    print(f"idd_analog_na = {analog:.3f}")
    print(f"idd_logic_na = {leak['idd_na']:.3f}")
    print(f"idd_logic_clocked_na = {leak['idd_clocked_na']:.3f}")
    print(f"idd_na = {analog + leak['idd_na']:.3f}")


if __name__ == "__main__":
    deck.command("top", main, measure.MeasureError)

#!/usr/bin/env python3
"""THD of the whole IP for 20 mVpp differential at 10 Hz, with the code that its own search found."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402

WINDOW = (0.6, 1.0)

TONE = """
{params}
.include {root}/benches/common/held.inc

* 20 mVpp differential at 10 Hz through 100 kohm on each input
vp1 p1 vcm sin(0 5m 10)
vn1 n1 vcm sin(0 -5m 10)
rinp p1 vinp 100k
rinn n1 vinn 100k

.control
{probe}
save vout
tran 1m 1.0 0 200u
linearize vout
wrdata thd_vout.txt vout
rusage time
.endc
"""


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    found, code = calibration.search(env, folder)
    body = TONE.format(params=deck.code_params(code, float(env["vdd"])), root=deck.ROOT,
                       probe=deck.op_probe("xtop."))
    deck.small_signal("tone", "hubal_top at its calibrated code, 10 Hz", body, env, folder)
    time, (vout,) = measure.read_wrdata(folder / "thd_vout.txt", 1)
    print(f"code_cal = {code}")
    print(f"fundamental_mv = {measure.tone_amplitude(time, vout, 10.0, *WINDOW) * 1e3:.4f}")
    print(f"thd_db = {measure.thd_db(time, vout, 10.0, *WINDOW):.3f}")


if __name__ == "__main__":
    deck.command("thd", main, measure.MeasureError)

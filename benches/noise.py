#!/usr/bin/env python3
"""Output noise of hubal_top, 0.5 to 50 Hz at the nominal code, over the passband peak gain."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402


BODY = """
{params}
.include {root}/benches/common/static.inc
.control
{probe}
ac dec 40 0.5 50
let gain = mag(v(vout))
meas ac peak_gain max gain
wrdata response.txt gain
set peak = $&peak_gain
noise v(vout) vsig dec 40 0.5 50
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total / $peak * 1e6
let input_noise_uvrms = inoise_total * 1e6
print noise_uvrms input_noise_uvrms
.endc
"""


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    body = BODY.format(params=deck.code_params(deck.NOMINAL_CODE, float(env["vdd"])), root=deck.ROOT,
                       probe=deck.op_probe("xtop."))
    log, _ = deck.small_signal("noise", "hubal_top output noise", body, env, folder)
    found = deck.values(log, "noise_uvrms", "input_noise_uvrms", "peak_gain")
    print(f"peak_gain = {found['peak_gain']:.5f}")
    print(f"noise_uvrms = {found['noise_uvrms']:.3f}")
    print(f"input_noise_uvrms = {found['input_noise_uvrms']:.3f}")


if __name__ == "__main__":
    deck.command("noise", main)

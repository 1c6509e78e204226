#!/usr/bin/env python3
"""The behavioural model (model/hubal.py) against the transistor filter at the same corner.

The model takes one figure from the transistor IP, the tail current at the filter's operating point
(read from the pbias diode MPB), and scales the ota bench's gm and lag to it. The ota bench's bias
chain drives only its own OTAs, while in the IP pref also feeds the powered-down comparator and pbias
the other thirteen OTAs. At fast_hot the IP's tail is 3.4% above the ota bench's, and a hand run with
the powered-down comparator on the ota bench's pref closed about 60% of that gap. The model at the
ota bench's own tail is printed as well.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import deck  # noqa: E402
import hubal  # noqa: E402
import measure  # noqa: E402

# pbias diode, eight stacks of two tail segments, so each tail carries 1/20 of it
MPB = ["@n.{prefix}xbias.xmpb%d_1.nsg13_lv_pmos[ids]" % stack for stack in range(1, 9)]

BODY = """
{params}
.include {root}/benches/common/static.inc
.control
{probe}
print {mpb}
ac dec 40 0.5 100
let highpass = mag(v(xtop.h) / v(sig))
let lowpass = mag(v(vout) / v(xtop.h))
let cascade = mag(v(vout) / v(sig))
wrdata filter_ac.txt highpass lowpass cascade
noise v(vout) vsig dec 40 0.5 50
setplot noise2
let onoise_uvrms = onoise_total * 1e6
print onoise_uvrms
.endc
"""


def ota_deck(env, folder):
    """The ota deck as the ota bench runs it, through this run's header and cells; returns its log."""
    lines = (deck.ROOT / "benches" / "ota.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    log = deck.run("ota", deck.compose("hubal_ota, the ota bench's deck", body, env), folder)
    deck.converged(log, "ota")
    return log


def transistors(env, folder):
    """Edges, centre, noise over the peak gain, and the filter's pbias diode current, from hubal_top."""
    body = BODY.format(params=deck.code_params(deck.NOMINAL_CODE, float(env["vdd"])), root=deck.ROOT,
                       probe=deck.op_probe("xtop."), mpb=" ".join(name.format(prefix="xtop.") for name in MPB))
    log, _ = deck.small_signal("filter", "hubal_top response and noise", body, env, folder)
    frequency, (highpass, lowpass, cascade) = measure.read_wrdata(folder / "filter_ac.txt", 3)
    low = measure.highpass_edge(frequency, highpass)
    high = measure.lowpass_edge(frequency, lowpass)
    inside = frequency <= hubal.NOISE_BAND[1] * (1 + 1e-9)
    peak = float(np.max(cascade[inside]))
    noise = deck.values(log, "onoise_uvrms")["onoise_uvrms"] / peak
    mpb = sum(abs(v) for v in deck.values(log, *(name.format(prefix="xtop.") for name in MPB)).values())
    return {"low_edge_hz": low, "high_edge_hz": high, "centre_hz": math.sqrt(low * high), "noise_uvrms": noise,
            "peak_gain": peak, "tail_pa": mpb / 20 * 1e12}


def model(env, ota):
    """The filter's equations with one OTA in every position and the netlist's capacitors."""
    header = Path(env["header"]).read_text()
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s", header, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise hubal.ModelError("the header selects no capacitor corner")
    kit = hubal.kit_capacitors(header, Path(found.group(1)).parent)
    caps, otas = hubal.filter_netlist((deck.ROOT / "spice" / "hubal_filter.sp").read_text(), kit)
    hubal.check_wiring(otas)
    return hubal.Filter.uniform(ota, caps), caps


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    ota_log = ota_deck(env, folder)
    ota = hubal.ota_from_log(ota_log)
    ota_tail = deck.values(ota_log, "tail_pa")["tail_pa"]
    measured = transistors(env, folder)
    bench_bias, caps = model(env, ota)
    filt, _ = model(env, hubal.scaled(ota, measured["tail_pa"] / ota_tail))
    predicted = hubal.figures(filt)
    at_bench_bias = hubal.figures(bench_bias)

    for name, scale in (("gm", 1e9), ("tau", 1e6), ("go", 1e12), ("cout", 1e15), ("gin", 1e12), ("cin", 1e15),
                        ("gcm", 1e12), ("ccm", 1e15), ("offset", 1e3), ("noise", 1e9)):
        print(f"ota_{name} = {getattr(ota, name) * scale:.5g}")
    print(f"ota_tail_pa = {ota_tail:.5g}")
    print(f"filter_tail_pa = {measured['tail_pa']:.5g}")
    for node, value in caps.items():
        print(f"cap_{node}_pf = {value * 1e12:.5g}")
    for name in ("low_edge_hz", "high_edge_hz", "centre_hz", "noise_uvrms", "peak_gain"):
        print(f"model_{name} = {predicted[name]:.5g}")
        print(f"{name} = {measured[name]:.5g}")
    print(f"model_offset_out_mv = {predicted['offset_out_mv']:.4g}")
    print(f"model_bench_bias_centre_hz = {at_bench_bias['centre_hz']:.5g}")
    for name in ("low_edge", "high_edge", "noise"):
        unit = "uvrms" if name == "noise" else "hz"
        print(f"{name}_error_pct = {100 * (predicted[f'{name}_{unit}'] / measured[f'{name}_{unit}'] - 1):.3f}")
    print(f"centre_bench_bias_error_pct = {100 * (at_bench_bias['centre_hz'] / measured['centre_hz'] - 1):.3f}")
    print(f"centre_error_pct = {100 * (predicted['centre_hz'] / measured['centre_hz'] - 1):.3f}")


if __name__ == "__main__":
    deck.command("model", main, measure.MeasureError, hubal.ModelError)

#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run of signoff/hubal.toml.

The response and the output noise density come from the noise bench (code 12, before calibration), the
code trajectory and the tuned tail current from the top bench's search at typical, and the replica's
ramp in each trial from the calibration bench's search at fast_hot.
Usage: python3 doc/plots/datasheet_plots.py RUN_SPEC_FOLDER [OUTDIR]
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["typical", "slow_cold", "fast_hot"]
ROOT = Path(__file__).resolve().parents[2]


def response(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(spec / "noise" / corner / "response.txt")
        axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / vd (dB)")
    axes.set_ylim(-40, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Response at code 12, before calibration")
    figure.tight_layout()
    return figure


def noise_density(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(spec / "noise" / corner / "noise_density.txt")
        axes.loglog(data[:, 0], data[:, 1] * 1e6, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Output noise density at code 12")
    figure.tight_layout()
    return figure


def search_codes(path):
    """Time, columns and code of a search_tail.txt, whose wrdata pairs are i(vtail), c0 to c4, pd, vdd, r, tth."""
    data = np.loadtxt(path)
    vdd = data[:, 15]
    bits = [data[:, 3 + 2 * bit] > vdd / 2 for bit in range(5)]
    return data, sum(bit.astype(int) << index for index, bit in enumerate(bits))


def trajectory(spec):
    data, code = search_codes(spec / "top" / "typical" / "search_tail.txt")
    time, tail = data[:, 0], np.abs(data[:, 1])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    top.step(time * 1e3, code, where="post")
    top.set_ylabel("code")
    top.set_ylim(-1, 32)
    top.grid(True, alpha=0.3)
    top.set_title("Calibration at typical")
    bottom.plot(time * 1e3, tail * 1e12)
    bottom.set_ylabel("OTA tail copy (pA)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def trials(spec):
    # each trial runs from one code change to the next while pd is low
    data, code = search_codes(spec / "calibration" / "fast_hot" / "search_tail.txt")
    time, pd, vdd, ramp, threshold = data[:, 0], data[:, 13], data[:, 15], data[:, 17], data[:, 19]
    active = pd < vdd / 2
    starts = [i for i in range(1, len(time)) if active[i] and code[i] != code[i - 1] and time[i] > 3e-3]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    ends = starts[1:] + [start + int(np.argmin(active[start:])) for start in starts[-1:]]
    for number, (start, end) in enumerate(zip(starts, ends), 1):
        span = slice(start, end)
        axes.plot((time[span] - time[start]) * 1e3, ramp[span], label=f"trial {number}, code {code[start]}")
    axes.axhline(np.median(threshold[active]), color="black", linestyle="--", linewidth=0.8, label="threshold")
    axes.set_xlabel("time from the trial's start (ms)")
    axes.set_ylabel("replica output r (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Replica ramp in each trial at fast_hot")
    figure.tight_layout()
    return figure


def main():
    spec = Path(sys.argv[1])
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots"
    for name, plot in (("response", response), ("noise_density", noise_density), ("calibration", trajectory),
                       ("trials", trials)):
        figure = plot(spec)
        figure.savefig(target / f"datasheet_{name}.png", dpi=90)
        plt.close(figure)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run of signoff/hubal.toml.

The response at each corner's calibrated code and at code 12 comes from the calibration bench's edge runs,
the output noise density from the noise bench (code 12), the code trajectory and the tuned tail current
from the top bench's search at typical, the replica's ramp in each trial from the calibration bench's
search at fast_hot, and the search's spread over mismatch from the Monte Carlo folder of make montecarlo.
Usage: python3 doc/plots/datasheet_plots.py RUN_SPEC_FOLDER OUTDIR MONTECARLO_FOLDER...
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["typical", "slow_cold", "fast_hot"]
ROOT = Path(__file__).resolve().parents[2]


def printed(path, name):
    found = re.search(rf"^{name} = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{path}: no {name}")
    return float(found.group(1))


def response(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        folder = spec / "calibration" / corner
        code = round(printed(folder / "command.log", "code_cal"))
        for shown, style, label in ((code, "-", f"{corner}, code {code}"), (12, ":", f"{corner}, code 12")):
            # wrdata pairs: frequency with the highpass section, frequency with the lowpass section
            data = np.loadtxt(folder / f"code_{shown}.txt")
            axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1] * data[:, 3]), style, color=colour, label=label)
    axes.axvline(8, color="grey", linewidth=0.6)
    axes.axvline(12, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / vd (dB)")
    axes.set_ylim(-40, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Response after calibration (solid) and at code 12 (dotted)")
    figure.tight_layout()
    return figure


def montecarlo(folders):
    offsets = {}
    for folder in folders:
        with (Path(folder) / "spec" / "values.csv").open(newline="") as handle:
            for row in csv.reader(handle):
                match = row and row[0] == "montecarlo_trip_offset_lsb" and re.fullmatch(r"(\w+) sample \d+", row[1])
                if match:
                    offsets.setdefault(match.group(1), []).append(float(row[2]))
    if not offsets:
        raise SystemExit(f"{folders}: no Monte Carlo trip offsets")
    figure, axes = plt.subplots(figsize=(6, 2.8))
    for index, (corner, values) in enumerate(sorted(offsets.items())):
        axes.plot(values, [index] * len(values), "o", label=corner)
    axes.axvline(0.5, color="black", linestyle="--", linewidth=0.8, label="design, +0.5 LSB")
    axes.axvspan(-0.5, 1.5, color="green", alpha=0.08, label="within one LSB of the best code, comparator aside")
    axes.set_yticks(range(len(offsets)))
    axes.set_yticklabels(sorted(offsets))
    axes.set_xlabel("code where the ramp meets tth, less the centring code (LSB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Replica ramp over mismatch, transistor samples")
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
    spec, target, folders = Path(sys.argv[1]), Path(sys.argv[2]), [Path(name) for name in sys.argv[3:]]
    plots = [("response", response, spec), ("noise_density", noise_density, spec),
             ("calibration", trajectory, spec), ("trials", trials, spec), ("montecarlo", montecarlo, folders)]
    for name, plot, source in plots:
        figure = plot(source)
        figure.savefig(target / f"datasheet_{name}.png", dpi=90)
        plt.close(figure)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""doc/montecarlo.md from a signoff run of tools/montecarlo.toml (make montecarlo)."""
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("code_cal", "code_best", "code_offset_lsb", "trip_offset_lsb", "low_edge_hz", "high_edge_hz",
           "low_edge_best_hz", "high_edge_best_hz")
PREFIX = "montecarlo_"
TARGETS = (8.0, 12.0)
TOLERANCE = 0.10
SIGMA_TARGET = 0.5


class MonteCarloError(ValueError):
    pass


def read_samples(path):
    """{corner: {sample: {figure: value}}} from signoff's values.csv; a garbled or short table raises."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such file (run make montecarlo first)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MonteCarloError(f"{path}: not a signoff values table")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or not row[0].startswith(PREFIX):
            continue
        if len(row) < 3:
            raise MonteCarloError(f"{path}:{number}: short row {row}")
        name, where, text = row[:3]
        figure = name[len(PREFIX):]
        if figure not in FIGURES:
            raise MonteCarloError(f"{path}:{number}: unknown row {name}")
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise MonteCarloError(f"{path}:{number}: {name} at '{where}', not at a sample")
        try:
            value = float(text)
        except ValueError:
            raise MonteCarloError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}:{number}: {name} = {text}")
        corner, sample = match.group(1), int(match.group(2))
        found.setdefault(corner, {}).setdefault(sample, {})[figure] = value
    if not found:
        raise MonteCarloError(f"{path}: no Monte Carlo samples")
    for corner, samples in found.items():
        for sample, figures in samples.items():
            if all(figure in figures for figure in FIGURES) and \
                    figures["code_offset_lsb"] != figures["code_cal"] - figures["code_best"]:
                raise MonteCarloError(f"{path}: {corner} sample {sample}: code offset is not code less best code")
    return found


def complete(found, count):
    """The samples with every figure, and per corner the samples that stopped short of them.

    signoff numbers a corner's samples from the seed on (seed 7 gives 70001, 70002 and so on). A sample with
    no row at all is counted from count and listed by its place after the last sample that printed.
    """
    good, failed = {}, {}
    for corner, samples in found.items():
        if len(samples) > count:
            raise MonteCarloError(f"{corner}: {len(samples)} samples where {count} were asked for")
        good[corner] = {sample: figures for sample, figures in samples.items()
                        if all(figure in figures for figure in FIGURES)}
        failed[corner] = sorted(sample for sample in samples if sample not in good[corner])
        last = max(samples)
        failed[corner] += [last + extra for extra in range(1, count - len(samples) + 1)]
    return good, failed


def within(low, high):
    return all(target * (1 - TOLERANCE) <= edge <= target * (1 + TOLERANCE)
               for edge, target in zip((low, high), TARGETS))


def summary(samples, failed=()):
    """Counts inside, mean and sigma of the code offset, and the samples more than 1 LSB off. A failed
    sample counts as outside and as a miss."""
    offsets = [figures["code_offset_lsb"] for figures in samples.values()]
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (count - 1)) if count > 1 else float("nan")
    rms = math.sqrt(sum(value ** 2 for value in offsets) / count)
    inside = sum(within(figures["low_edge_hz"], figures["high_edge_hz"]) for figures in samples.values())
    inside_best = sum(within(figures["low_edge_best_hz"], figures["high_edge_best_hz"])
                      for figures in samples.values())
    trips = [figures["trip_offset_lsb"] for figures in samples.values()]
    trip_mean = sum(trips) / count
    trip_sigma = math.sqrt(sum((value - trip_mean) ** 2 for value in trips) / (count - 1)) if count > 1 else float("nan")
    misses = sorted([sample for sample, figures in samples.items() if abs(figures["code_offset_lsb"]) > 1] +
                    list(failed))
    return {"count": count + len(failed), "run": count, "trip_mean": trip_mean, "trip_sigma": trip_sigma,
            "inside": inside, "inside_best": inside_best, "mean": mean, "sigma": sigma,
            "rms": rms, "misses": misses}


def commit():
    """HEAD and whether the design's sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "cells", "spice", "benches", "rtl", "layout",
                                "signoff", "tools"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MonteCarloError(f"no git commit to name: {error}") from error
    return head + (" with uncommitted changes" if dirty else "")


def report(found, failed, command, revision):
    lines = [
        "<!-- Generated by tools/montecarlo.py (make montecarlo). Edit the script, not this file. -->",
        "# Monte Carlo of the search",
        "",
        f"These figures come from `{command}` at commit {revision}. Each sample is the whole IP on "
        "transistors with its own mismatch draw (the OTA and the DAC extracted, the other blocks "
        "schematics, the logic co-simulated), run through the calibration bench: the transient search from "
        "a supply ramp, then the section edges by `.ac` at the codes around it, which give the code that "
        "best sets that sample's edges. A sample is inside when both edges lie within 10% of 8 and 12 Hz.",
        "",
        "## Summary",
        "",
        "| Corner | Samples | Inside after the search | Inside at the best code | Code offset, mean | "
        "Code offset, sigma | Code offset, rms | Trip offset, mean | Trip offset, sigma | More than 1 LSB off |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, samples in found.items():
        result = summary(samples, failed[corner])
        misses = ", ".join(str(sample) for sample in result["misses"]) or "none"
        lines.append(f"| {corner} | {result['count']} | {result['inside']} of {result['count']} | "
                     f"{result['inside_best']} of {result['count']} | {result['mean']:+.2f} LSB | "
                     f"{result['sigma']:.2f} LSB | {result['rms']:.2f} LSB | {result['trip_mean']:+.2f} LSB | "
                     f"{result['trip_sigma']:.2f} LSB | {misses} |")
    lines += [
        "",
        "The code offset is the searched code less the best code. The trip offset is the code, as a real "
        "number, at which the sample's ramp meets the ladder's threshold tth (a line through its five trials' "
        "margins, r against tth, so the comparator's own offset and delay are left out) less the code that "
        "centres its edges (where their errors are equal and opposite). A centred replica puts it at +0.5 LSB. "
        "Its spread is the replica's and the ladder's part of the search error, and what the code offset "
        "spreads beyond it is mostly the comparator's trip error. "
        f"The target is a sigma of the code error under {SIGMA_TARGET} LSB. "
        "The offset's mean, sigma and rms are over the samples that ran through. "
        "A sample more than 1 LSB off, or whose run stopped, stays in the tables below as a listed miss.",
        "",
        "## Samples",
        "",
        "| Corner | Sample | Code | Best code | Offset | Trip offset | Low edge | High edge | Low edge at best | "
        "High edge at best | Inside |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, samples in found.items():
        for sample in sorted(samples):
            figures = samples[sample]
            inside = "yes" if within(figures["low_edge_hz"], figures["high_edge_hz"]) else "no"
            miss = " (miss)" if abs(figures["code_offset_lsb"]) > 1 else ""
            lines.append(f"| {corner} | {sample} | {figures['code_cal']:.0f} | {figures['code_best']:.0f} | "
                         f"{figures['code_offset_lsb']:+.0f}{miss} | {figures['trip_offset_lsb']:+.2f} | "
                         f"{figures['low_edge_hz']:.3f} Hz | "
                         f"{figures['high_edge_hz']:.3f} Hz | {figures['low_edge_best_hz']:.3f} Hz | "
                         f"{figures['high_edge_best_hz']:.3f} Hz | {inside} |")
    stopped = [(corner, sample) for corner, samples in failed.items() for sample in samples]
    if stopped:
        lines += ["", "Runs that stopped before their figures, each a listed miss:", ""]
        lines += [f"- {corner} sample {sample}" for corner, sample in stopped]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders of tools/montecarlo.toml, one a corner")
    parser.add_argument("--command", required=True, help="the command that made the folder")
    parser.add_argument("--samples", type=int, required=True, help="samples a corner that the command asked for")
    parser.add_argument("--out", default=str(ROOT / "doc" / "montecarlo.md"))
    args = parser.parse_args(argv)
    try:
        found = {}
        for folder in args.folders:
            for corner, samples in read_samples(Path(folder) / "spec" / "values.csv").items():
                if corner in found:
                    raise MonteCarloError(f"{folder}: samples at {corner} in a second folder")
                found[corner] = samples
        found, failed = complete(found, args.samples)
        text = report(found, failed, args.command, commit())
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

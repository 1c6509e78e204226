#!/usr/bin/env python3
"""Iout and gm against the differential input of hubal_ota, one trace a corner.

Runs the ota bench through `signoff sim` at each corner (schematic) and plots the
sweep it writes. Usage: python3 doc/plots/ota_curves.py [OUTDIR]
"""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["typical", "slow_cold", "fast_hot"]
ROOT = Path(__file__).resolve().parents[2]


def sweep(corner):
    out = ROOT / "build" / "signoff" / f"ota_{corner}"
    subprocess.run(["signoff", "sim", "signoff/hubal.toml", "ota", "--corner", corner, "--schematic",
                    "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    data = np.loadtxt(out / "spec" / "ota" / corner / "ota_sweep.txt")
    # wrdata writes time and value pairs: vdiff, iout, gm
    return data[:, 1], data[:, 3], data[:, 5]


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "plots"
    curves = {corner: sweep(corner) for corner in CORNERS}

    for name, column, scale, label in (("ota_iout.png", 1, 1e12, "Iout (pA)"),
                                       ("ota_gm.png", 2, 1e9, "gm (nS)")):
        figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
        for corner, values in curves.items():
            axis.plot(values[0] * 1e3, values[column] * scale, label=corner)
        axis.set_xlabel("Vin differential (mV)")
        axis.set_ylabel(label)
        axis.set_title("hubal_ota, schematic, ota bench")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(target / name)
        plt.close(figure)


if __name__ == "__main__":
    main()

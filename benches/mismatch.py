#!/usr/bin/env python3
"""Edges of one mismatch sample at the nominal code against the same netlist on nominal models."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402


def edges(env, folder, name):
    body = calibration.EDGES.format(params=deck.code_params(deck.NOMINAL_CODE, float(env["vdd"])),
                                    root=deck.ROOT, name=name, probe=deck.op_probe("xtop."))
    deck.small_signal(name, f"hubal_top edges, {name}", body, env, folder, label=f"{name}_")
    return measure.section_edges(folder / f"{name}.txt")


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    header = Path(env["header"]).read_text()
    if "_mismatch" not in header:
        raise deck.RunError("the header has no mismatch models: run this bench on a mismatch sample")

    nominal_header = folder / "header_nominal.spice"
    nominal_header.write_text(re.sub(r"(\.lib \S+ \w+)_mismatch", r"\1", header))
    low_sample, high_sample = edges(env, folder, "sample")
    low_nominal, high_nominal = edges(dict(env, header=str(nominal_header)), folder, "nominal")

    print(f"low_edge_hz = {low_sample:.4f}")
    print(f"high_edge_hz = {high_sample:.4f}")
    print(f"low_edge_nominal_hz = {low_nominal:.4f}")
    print(f"high_edge_nominal_hz = {high_nominal:.4f}")
    print(f"low_edge_error_pct = {100 * (low_sample / low_nominal - 1):.3f}")
    print(f"high_edge_error_pct = {100 * (high_sample / high_nominal - 1):.3f}")


if __name__ == "__main__":
    deck.command("mismatch", main, measure.MeasureError)

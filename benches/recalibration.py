#!/usr/bin/env python3
"""Calibration at the corner's temperature, its code held 15 C higher, and a second calibration there."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402

RISE_C = 15.0


def warmer_header(header, folder, rise):
    """A copy of the run's header with its .temp line raised by rise."""
    text = Path(header).read_text()
    match = re.search(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise deck.RunError(f"{header}: no .temp line")
    temp = float(match.group(1)) + rise
    path = Path(folder) / "header_warm.spice"
    path.write_text(text[:match.start()] + f".temp {temp:g}" + text[match.end():])
    return path, temp


def main():
    env = deck.environment()
    folder = Path(env["dir"])

    cold_folder, warm_folder = folder / "first", folder / "second"
    cold_folder.mkdir(exist_ok=True)
    warm_folder.mkdir(exist_ok=True)
    header, temp = warmer_header(env["header"], folder, RISE_C)
    warm = env | {"header": str(header)}

    # first calibration
    first, code_first = calibration.search(env, cold_folder)
    edges_first, _ = calibration.edges_at_codes(env, cold_folder, [code_first])

    # code held, die warmer, then the second calibration
    held, seed = calibration.edges_at_codes(warm, warm_folder, [code_first])
    second, code_second = calibration.search(warm, warm_folder)
    edges_second, _ = calibration.edges_at_codes(warm, warm_folder, [code_second], seed)

    print(f"temp_second_c = {temp:g}")
    print(f"code_first = {code_first}")
    print(f"time_first_ms = {first['time_ms']:.3f}")
    print(f"low_edge_first_hz = {edges_first[code_first][0]:.4f}")
    print(f"high_edge_first_hz = {edges_first[code_first][1]:.4f}")
    print(f"low_edge_held_hz = {held[code_first][0]:.4f}")
    print(f"high_edge_held_hz = {held[code_first][1]:.4f}")
    print(f"code_second = {code_second}")
    print(f"time_second_ms = {second['time_ms']:.3f}")
    print(f"low_edge_second_hz = {edges_second[code_second][0]:.4f}")
    print(f"high_edge_second_hz = {edges_second[code_second][1]:.4f}")


if __name__ == "__main__":
    deck.command("recalibration", main, measure.MeasureError)

#!/usr/bin/env python3
"""THD of the output waveform that the thd bench wrote."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--fundamental", type=float, default=10.0)
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (signal,) = measure.read_wrdata(folder / options.file, 1)
    window = (options.start, options.stop)
    print(f"thd_db = {measure.thd_db(time, signal, options.fundamental, *window):.3f}")
    amplitude = measure.tone_amplitude(time, signal, options.fundamental, *window)
    print(f"out_fundamental_mv = {amplitude * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)

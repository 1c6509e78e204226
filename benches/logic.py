#!/usr/bin/env python3
"""hubal_cal in Icarus: the self-checking testbench and the reset test, with their counts as figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

HERE = deck.ROOT / "benches" / "logic"
RTL = deck.ROOT / "rtl" / "hubal_cal.sv"
MODEL = HERE / "replica_model.sv"
# top module, source, result line's tag and the counts it must hold
BENCHES = {
    "search": ("hubal_cal_tb", HERE / "hubal_cal_tb.sv", "LOGIC", ("failures", "cases", "checks")),
    "reset": ("hubal_cal_reset_tb", HERE / "hubal_cal_reset_tb.sv", "RESET", ("failures", "cases", "unknown_outputs")),
}
TIMEOUT = 900


def parse_result(text, tag, fields):
    """The counts of the one line 'TAG RESULT name=N ...' in a bench's output; anything else raises."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(tag)} RESULT\b", line)]
    if not lines:
        raise deck.RunError(f"{tag}: the bench printed no result line")
    if len(lines) > 1:
        raise deck.RunError(f"{tag}: the bench printed {len(lines)} result lines")
    rest = lines[0][len(f"{tag} RESULT"):].split()
    found = {}
    for word in rest:
        match = re.fullmatch(r"(\w+)=(\d+)", word)
        if not match or match.group(1) in found:
            raise deck.RunError(f"{tag}: can't read '{word}' in the result line '{lines[0]}'")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in fields if name not in found]
    if missing:
        raise deck.RunError(f"{tag}: the result line '{lines[0]}' lacks {', '.join(missing)}")
    return found


def run_bench(name, folder):
    """Compile and run one bench in folder; returns its output."""
    top, source, _, _ = BENCHES[name]
    program = folder / f"{top}.vvp"
    log = folder / f"{name}.log"
    text = ""
    for command in (["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program),
                     str(source), str(MODEL), str(RTL)],
                    ["vvp", "-n", str(program)]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise deck.RunError(f"{name}: {command[0]} ran past {TIMEOUT} s") from error
        text += f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
        log.write_text(text)
        if result.returncode != 0:
            raise deck.RunError(f"{name}: {command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def figures(search, reset):
    """The printed figures from the two result lines' counts."""
    return {
        "failures": search["failures"] + reset["failures"],
        "cases": search["cases"],
        "unknown_outputs": reset["unknown_outputs"],
        "checks": search["checks"],
        "reset_cases": reset["cases"],
        "reset_failures": reset["failures"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or deck.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name, (_, _, tag, fields) in BENCHES.items():
        output = run_bench(name, folder)
        counts[name] = parse_result(output, tag, fields)
        for line in [line for line in output.splitlines() if line.startswith("FAIL")][:10]:
            print(f"{name}: {line}", file=sys.stderr)
    for key, value in figures(counts["search"], counts["reset"]).items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    deck.command("logic", main)

"""Running ngspice decks from a command bench, inside the run folder that signoff gives."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class RunError(RuntimeError):
    pass


def environment():
    """The corner, the header and the cell netlist that signoff set for this run."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names} | {
        "seed": os.environ.get("SIGNOFF_SEED", "")}


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(title, body, env, stdcells=False):
    """Deck text: title, the run's header and cells, our own levels, then the body."""
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    if stdcells:
        includes.append(f".include {STDCELLS}")
    for level in ("hubal_filter", "hubal_replica", "hubal_top"):
        includes.append(f".include {ROOT / 'spice' / (level + '.sp')}")
    return "\n".join([f"* {title}"] + includes + [body, ".end", ""])


def expand(text, seen=None):
    """Replace $ROOT and inline the project's own includes once each, as signoff does for plain decks."""
    seen = set() if seen is None else seen
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = Path(words[1])
            if path in seen:
                continue
            if not path.is_file():
                raise RunError(f"{path}: no such file (is it built?)")
            seen.add(path)
            lines.append(expand(path.read_text(), seen))
            continue
        lines.append(line)
    return "\n".join(lines)


def run(name, text, folder, timeout=3000):
    """Run one deck in folder, return its log; a failed simulation raises."""
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(expand(text))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: ngspice ran past {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    failed = re.search(r"(simulation\(s\) aborted|Error: .*|timestep too small)", result.stdout + result.stderr,
                       re.IGNORECASE)
    if result.returncode != 0 or failed:
        raise RunError(f"{name}: ngspice failed ({failed.group(0) if failed else result.returncode}), see {log}")
    return log.read_text()


def values(log, *names):
    """Values printed as 'name = number' in a log; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise RunError(f"{name} was not printed")
        found[name] = float(match.group(1))
    return found


def command(name, main, *errors):
    """Run a command bench's main; a failed run or measurement exits 1 with its reason."""
    try:
        main()
    except (RunError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

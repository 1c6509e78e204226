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


FALLBACK = re.compile(r"transient op", re.IGNORECASE)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
BIAS_LINES = ("pref", "itune", "pbias", "nbias", "ncas", "pcas")
# drain segment of each of the reference diode's parallel stacks
IREF_DIODE = ["@n.{prefix}xbias.xmr%d_1.nsg13_lv_nmos[ids]" % stack for stack in range(1, 5)]
NOMINAL_CODE = 12
TOP_NODES = ["vout", "xtop.h", "xtop.xfilt.a", "xtop.xfilt.b", "xtop.xfilt.p"]


def converged(log, name):
    """A .op that fell back to a transient is refused, even where ngspice reports success."""
    found = FALLBACK.search(log)
    if found:
        raise RunError(f"{name}: the operating point was not found directly ({found.group(0)}), see {name}.log")


def nodesets(title, body, env, folder, holds, stdcells=False, seed=""):
    """Nodesets for every node of body's circuit, solved with the filter's integrating nodes held at vcm.

    Every OTA loop of the filter is open once its nodes are held, so this .op converges directly at
    every corner, where the closed loops defeat gmin and source stepping. seed, nodeset lines of a
    neighbouring solution, starts this one where a cold start fails (one code of a sweep at ss). Returns
    the nodeset lines and the held solution as a dict.
    """
    circuit = CONTROL.sub("", body)
    lines = [circuit, seed] + [f"vhold{index} {node} vcm 0" for index, node in enumerate(holds)]
    control = [".control", "op", "print all > held.txt", ".endc"]
    name = "held_op"
    log = run(name, compose(title + ", filter nodes held", "\n".join(lines + control), env, stdcells), folder)
    try:
        converged(log, name)
    except RunError:
        # At ss 1.08 V 0 C one code of the edge sweep failed every stepping method with the 1e14 ohm
        # shunts and converged with 1e13. Only the nodesets come from this solution; the circuit is
        # then solved with the run's own shunts and checked against it.
        log = run(name, compose(title + ", filter nodes held, shunts 1e13 ohm",
                                "\n".join(lines + [".options rshunt=1e13"] + control), env, stdcells), folder)
        converged(log, name)
    held = {}
    for line in (Path(folder) / "held.txt").read_text().splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line)
        if match and "#" not in match.group(1) and not match.group(1).startswith(("@", "i(")):
            held[match.group(1)] = float(match.group(2))
    if not held:
        raise RunError(f"{name}: no node voltages were printed")
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in held.items()), held


def with_nodesets(body, lines):
    """body with nodeset lines put ahead of its .control section."""
    match = CONTROL.search(body)
    if not match:
        raise RunError("the deck has no .control section")
    return body[:match.start()] + lines + "\n" + body[match.start():]


def op_probe(prefix=""):
    """Control lines that print the bias lines and the iref diode's current at the operating point."""
    nodes = " ".join(f"v({prefix}{line})" for line in BIAS_LINES)
    diodes = " ".join(name.format(prefix=prefix) for name in IREF_DIODE)
    return f"op\nprint {nodes}\nprint {diodes}"


def check_op(log, held, prefix="", label="", iref=10e-9, line_tolerance=5e-3, iref_tolerance=0.05):
    """The solved operating point against the held one and the reference current; prints and returns its checks."""
    converged(log, "operating point")
    report = {}
    for line in BIAS_LINES:
        node = f"{prefix}{line}"
        solved = values(log, f"v({node})")[f"v({node})"]
        if node not in held:
            raise RunError(f"{node} is not in the held operating point")
        report[f"op_{label}{line}_v"] = solved
        if abs(solved - held[node]) > line_tolerance:
            raise RunError(f"{node} at {solved:.4f} V against {held[node]:.4f} V with the filter held")
    names = [name.format(prefix=prefix) for name in IREF_DIODE]
    diode = sum(values(log, *names).values())
    report[f"op_{label}iref_diode_na"] = diode * 1e9
    if abs(diode / iref - 1) > iref_tolerance:
        raise RunError(f"the iref diode carries {diode * 1e9:.3f} nA of {iref * 1e9:.1f} nA")
    for name, value in report.items():
        print(f"{name} = {value:.5g}")
    return report


def code_params(code, vdd):
    """.param line that sets the code sources of benches/common/held.inc."""
    return ".param " + " ".join(f"code{bit}={vdd * ((code >> bit) & 1):g}" for bit in range(5))


def small_signal(name, title, body, env, folder, holds=TOP_NODES, prefix="xtop.", label="", stdcells=True,
                 seed=""):
    """Run a small-signal deck from nodesets of its held operating point, and check the point it reached.

    Returns the log and the nodeset lines, which can seed a neighbouring run.
    """
    lines, held = nodesets(title, body, env, folder, holds, stdcells, seed)
    log = run(name, compose(title, with_nodesets(body, lines), env, stdcells), folder)
    try:
        converged(log, name)
    except RunError:
        # In a replica of eight OTAs that was tried and not kept, one code of the edge sweep at ss 1.08 V 0 C
        # solved its held point and then failed every stepping method from its nodesets; with 1e13 ohm
        # shunts it converged directly. The retry stays as a guard for any held point that behaves so.
        # The shunts pass under 0.1 pA at any node, and check_op still holds the point to the held one.
        log = run(name, compose(title + ", shunts 1e13 ohm",
                                with_nodesets(body, lines + "\n.options rshunt=1e13"), env, stdcells), folder)
    check_op(log, held, prefix, label)
    return log, lines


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

#!/usr/bin/env python3
"""Supply current of hubal_cal's routed netlist in kit cells in its done state, clock stopped and running.

The netlist is the OpenROAD flow's final one (build/flow/hubal_cal_routed.spice from rtl/flow.sh), with
its clock tree, port and fanout buffers; its filler cells have no transistors and are left out.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

NETLIST = deck.ROOT / "build" / "flow" / "hubal_cal_routed.spice"
STATE_BENCH = deck.ROOT / "benches" / "common" / "done_state.sv"
RTL = deck.ROOT / "rtl" / "hubal_cal.sv"


def done_state(folder):
    """Every register bit of hubal_cal after one search, by the net name that synthesis gives its flop."""
    program = Path(folder) / "done_state.vvp"
    for command in (["iverilog", "-g2012", "-s", "done_state", "-o", str(program), str(STATE_BENCH), str(RTL)],
                    ["vvp", "-n", str(program)]):
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise deck.RunError(f"{command[0]} failed: {result.stderr.strip() or result.stdout.strip()}")
    return parse_state(result.stdout)


def parse_state(text):
    """name=bits pairs as printed by the state bench; a bus becomes name_0_, name_1_, ... from its LSB."""
    if "no done" in text:
        raise deck.RunError("the search did not finish")
    state = {}
    for name, bits in re.findall(r"(\w+)=([01xz]+)\b", text):
        if set(bits) - {"0", "1"}:
            raise deck.RunError(f"register {name} is unknown ({bits})")
        if len(bits) == 1:
            state[name] = int(bits)
        else:
            state.update({f"{name}_{index}_": int(bit) for index, bit in enumerate(reversed(bits))})
    if "done" not in state or state["done"] != 1:
        raise deck.RunError("the state bench printed no done state")
    return state


def stored_values(lines, state):
    """The value on each net that a chain of buffers and inverters carries from a register-named net.

    The flow buffers ports and fanouts, so a flop's output net may hold no register's name; it then
    reaches one through buffers (same value) and inverters (the complement).
    """
    follows = {}
    for words in lines:
        if re.fullmatch(r"sg13g2_(buf|inv)_\d+", words[-1]):
            follows.setdefault(words[2], []).append((words[1], words[-1].startswith("sg13g2_inv")))

    def value(net, seen=()):
        if net in state:
            return state[net]
        for out, inverting in follows.get(net, []):
            if out not in seen:
                found = value(out, seen + (net,))
                if found is not None:
                    return 1 - found if inverting else found
        return None
    return value


def flop_conditions(netlist, state, vdd, instance="xcal"):
    """.ic lines that load each flip-flop of the netlist with its done-state value.

    A flop whose output net has no register's name reaches one through buffers and inverters, and
    holds its value or complement. The clock is low, so the slave latch holds the state (net5 equals
    Q, net1 and net2 are its complement) and the master passes D, which equals Q in the done state
    (net4 equals Q, net6 and Db are its complement). The local clock phases are set as well, since
    from zero both transmission gates of the slave would conduct and clear it.
    """
    lines = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    stored = stored_values(lines, state)
    conditions = []
    for words in lines:
        if not words[-1].startswith("sg13g2_dfrbpq"):
            continue
        name, output = words[0].lower(), words[1]
        value = stored(output)
        if value is None:
            raise deck.RunError(f"flip-flop {words[0]} drives {output}, which holds no register")
        high, low = (vdd, 0.0) if value else (0.0, vdd)
        nodes = {output.lower(): high, f"{name}.net5": high, f"{name}.net4": high, f"{name}.net1": low,
                 f"{name}.net2": low, f"{name}.net6": low, f"{name}.db": low, f"{name}.clkneg": vdd,
                 f"{name}.clkpos": 0.0}
        conditions.append(".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in nodes.items()))
    if not conditions:
        raise deck.RunError("the netlist has no flip-flops")
    return "\n".join(conditions)


def expected_code(state):
    return sum(state[f"code_{bit}_"] << bit for bit in range(5))


def check_done(found, state):
    """The netlist's outputs against the RTL's done state."""
    code = expected_code(state)
    if abs(found["code_final"] - code) > 0.1 or found["done_level"] < 0.9 or found["pd_level"] < 0.9:
        raise deck.RunError(f"the netlist left its done state: code {found['code_final']:.2f} of {code}, "
                            f"done {found['done_level']:.2f}, pd {found['pd_level']:.2f}")


def measure(env, folder):
    """Run the leakage deck from the done state; returns its figures, checked against that state."""
    if not NETLIST.is_file():
        raise deck.RunError(f"{NETLIST}: no such file (run make flow)")
    state = done_state(folder)
    if expected_code(state) == 12:
        raise deck.RunError("the done state holds the nominal code, so it can't be told from a reset")
    conditions = flop_conditions(NETLIST.read_text(), state, float(env["vdd"]))
    lines = (deck.ROOT / "benches" / "logic_leak.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body = body.replace("* done-state flip-flops", "* done-state flip-flops\n" + conditions)
    log = deck.run("logic_leak", deck.compose("hubal_cal supply current", body, env, stdcells=True), folder)
    found = deck.values(log, "idd_na", "idd_clocked_na", "code_final", "done_level", "pd_level")
    check_done(found, state)
    return found


def main():
    env = deck.environment()
    found = measure(env, Path(env["dir"]))
    for name in ("idd_na", "idd_clocked_na", "code_final"):
        print(f"{name} = {found[name]:.4f}")


if __name__ == "__main__":
    deck.command("logic_leak", main)

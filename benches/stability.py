#!/usr/bin/env python3
"""Phase margin of every OTA feedback loop of hubal_filter and of the nbias loop, each broken in turn with its real loads."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

# loop name: (instances whose pin is moved to the test node, pin index, net that returns)
LOOPS = {
    "highpass": (["xg2"], 0, "b"),
    "lowpass": (["xg5a", "xg5b"], 1, "vout"),
    "g2": (["xg2"], 1, "h"),
    "g7": (["xg7a", "xg7b"], 1, "p"),
}


def opened(source, instances, pin, net):
    """hubal_filter with the given OTA pins moved onto a test port."""
    lines = []
    for line in source.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            ports = words[2:]
            extra = " tp" if net in ports else f" tp {net}"
            line = line.replace("hubal_filter", "hubal_filter_open", 1) + extra
        elif words and words[0] in instances:
            if words[1 + pin] != net:
                raise deck.RunError(f"{words[0]} pin {pin} is {words[1 + pin]}, not {net}")
            words[1 + pin] = "tp"
            line = " ".join(words)
        elif words and words[0] == ".ends":
            line = ".ends hubal_filter_open"
        lines.append(line)
    return "\n".join(lines)


# supply, reference and the DAC at code 12, for both kinds of loop
SUPPLY = """vdd vdd 0 {vdd}
iref vdd iref 10n
vcm vcm 0 {vcm}
* code 12
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0
vd0n d0n 0 {vdd}
vd1n d1n 0 {vdd}
vd2n d2n 0 0
vd3n d3n 0 0
vd4n d4n 0 {vdd}
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref itune vdd 0 hubal_dac
"""

BENCH = """
{filter}
{supply}xbias iref itune pref pbias nbias ncas pcas vdd 0 hubal_bias
xf vcm vcm vcm vout h pbias nbias ncas pcas vdd 0 tp {ret} hubal_filter_open
cload vout 0 2p
* the loop stays closed at DC through lbreak and is driven at AC through cbreak
lbreak {net} tp 1e12
cbreak tp test 1
vtest test 0 dc 0 ac 1
.control
{probe}
ac dec 40 0.1 1k
let ret = -v({net}) / v(tp)
wrdata loop.txt real(ret) imag(ret)
.endc
"""


NBIAS_BENCH = """
{bias}
{supply}xbias iref itune pref pbias nbias ncas pcas vdd 0 tp replica hubal_bias_open
xwnb nbias 0 cparasitic c=300f
{loads}
lbreak replica tp 1e12
cbreak tp test 1
vtest test 0 dc 0 ac 1
.control
{probe}
let follower_v = v(replica) - v(nbias)
let loop_dc_v = v(replica) - v(tp)
print follower_v loop_dc_v
ac dec 40 1 1meg
let ret = -v(replica) / v(tp)
wrdata loop.txt real(ret) imag(ret)
.endc
"""

# ten filter OTAs and the four replica OTAs, whose sinks are counted on nbias in both modes
NBIAS_LOADS = 14

# Every drawn OTA's sinks hang on nbias. A cold .op of the whole deck at ss 0 C failed every stepping
# method with fourteen of them there (seven were solved), so the held point drives their gates from a
# unity copy of nbias, which gmin stepping solves, and its nodes seed the real deck.
NBIAS_COPY = "nbcopy"


def nbias_loads(gate):
    line = "xload{} vcm vcm vcm pbias {} ncas pcas vdd 0 hubal_ota"
    return "\n".join(line.format(index, gate) for index in range(NBIAS_LOADS))


def opened_bias(netlist):
    """hubal_bias with the follower's gate moved onto a test port and the replica node brought out."""
    lines, inside, moved = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "hubal_bias"]:
            inside = True
            line = line.replace("hubal_bias", "hubal_bias_open", 1) + " tp replica"
        elif inside and words and words[0].lower() == ".ends":
            inside = False
            line = ".ends hubal_bias_open"
        elif inside and words and words[0].upper().startswith("XMF"):
            if words[2] != "replica":
                raise deck.RunError(f"{words[0]} gate is {words[2]}, not replica")
            words[2] = "tp"
            line = " ".join(words)
            moved += 1
        if inside or line.startswith(".ends hubal_bias_open"):
            lines.append(line)
    if not moved:
        raise deck.RunError("no follower MF in hubal_bias")
    return "\n".join(lines)


def seeds(lines):
    """The held point's nodesets for the real deck, which has no copy of nbias."""
    kept = [line for line in lines.splitlines() if not line.startswith(f".nodeset v({NBIAS_COPY})=")]
    for node in ("nbias", "replica", "tp"):
        if not any(line.startswith(f".nodeset v({node})=") for line in kept):
            raise deck.RunError(f"the held point has no {node}")
    return "\n".join(kept)


def check_loop_point(log, tolerance=1e-3):
    """The follower must conduct, and the loop must close at DC through lbreak."""
    found = deck.values(log, "follower_v", "loop_dc_v")
    print(f"nbias_follower_v = {found['follower_v']:.4f}")
    print(f"nbias_loop_dc_mv = {1e3 * found['loop_dc_v']:.4f}")
    if found["follower_v"] <= 0:
        raise deck.RunError(f"nbias loop: follower at {found['follower_v']:.4f} V")
    if abs(found["loop_dc_v"]) > tolerance:
        raise deck.RunError(f"nbias loop: replica {1e3 * found['loop_dc_v']:.3f} mV away from the follower gate")
    return found


def nbias_margin(env, folder):
    """Margin of the nbias loop, solved from a held point with the loads' gates on a copy of nbias."""
    bias = opened_bias(env["netlist"])
    title = "hubal_bias nbias loop"
    body = NBIAS_BENCH.format(bias=bias, loads=nbias_loads("nbias"), supply=SUPPLY, probe=deck.op_probe())
    copied = nbias_loads(NBIAS_COPY) + f"\ne{NBIAS_COPY} {NBIAS_COPY} 0 nbias 0 1"
    held_body = NBIAS_BENCH.format(bias=bias, loads=copied, supply=SUPPLY, probe="")
    lines, held = deck.nodesets(title + ", loads on a copy of nbias", held_body, env, folder, [])
    log = deck.run("loop_nbias", deck.compose(title, deck.with_nodesets(body, seeds(lines)), env), folder)
    deck.check_op(log, held, label="nbias_")
    check_loop_point(log)

    frequency, (real, imag) = measure.read_wrdata(folder / "loop.txt", 2)
    margin, crossing = measure.phase_margin(frequency, real + 1j * imag)
    print(f"pm_nbias_deg = {margin:.2f}")
    print(f"fc_nbias_hz = {crossing:.1f}")
    return margin


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    margins = {}
    source = (deck.ROOT / "spice" / "hubal_filter.sp").read_text()
    ports = next(line.split()[2:] for line in source.splitlines() if line.startswith(".subckt"))
    for name, (instances, pin, net) in LOOPS.items():
        ret = "" if net in ports else net
        body = BENCH.format(filter=opened(source, instances, pin, net), net=net, ret=ret, probe=deck.op_probe(),
                            supply=SUPPLY)
        holds = ["h", "vout"] + [node if node == ret else f"xf.{node}" for node in ("a", "b", "p")]
        deck.small_signal(f"loop_{name}", f"hubal_filter {name} loop", body, env, folder, holds,
                          prefix="", label=f"{name}_", stdcells=False)
        frequency, (real, imag) = measure.read_wrdata(folder / "loop.txt", 2)
        margin, crossing = measure.phase_margin(frequency, real + 1j * imag)
        margins[name] = margin
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"fc_{name}_hz = {crossing:.3f}")
    margins["nbias"] = nbias_margin(env, folder)
    worst = min(margins, key=margins.get)
    print(f"phase_margin_deg = {margins[worst]:.2f}")
    print(f"worst_loop_{worst} = 1")


if __name__ == "__main__":
    deck.command("stability", main, measure.MeasureError)

#!/usr/bin/env python3
"""Phase margin of every OTA feedback loop of hubal_filter, each broken in turn with its real loads."""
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


BENCH = """
{filter}
vdd vdd 0 {{vdd}}
iref vdd iref 10n
vcm vcm 0 {{vcm}}
* code 12
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 {{vdd}}
vd3 d3 0 {{vdd}}
vd4 d4 0 0
vd0n d0n 0 {{vdd}}
vd1n d1n 0 {{vdd}}
vd2n d2n 0 0
vd3n d3n 0 0
vd4n d4n 0 {{vdd}}
xdac d0 d1 d2 d3 d4 d0n d1n d2n d3n d4n pref itune vdd 0 hubal_dac
xbias iref itune pref pbias nbias ncas pcas vdd 0 hubal_bias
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


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    source = (deck.ROOT / "spice" / "hubal_filter.sp").read_text()
    ports = next(line.split()[2:] for line in source.splitlines() if line.startswith(".subckt"))
    margins = {}
    for name, (instances, pin, net) in LOOPS.items():
        ret = "" if net in ports else net
        body = BENCH.format(filter=opened(source, instances, pin, net), net=net, ret=ret, probe=deck.op_probe())
        holds = ["h", "vout"] + [node if node == ret else f"xf.{node}" for node in ("a", "b", "p")]
        deck.small_signal(f"loop_{name}", f"hubal_filter {name} loop", body, env, folder, holds, prefix="",
                          label=f"{name}_", stdcells=False)
        frequency, (real, imag) = measure.read_wrdata(folder / "loop.txt", 2)
        margin, crossing = measure.phase_margin(frequency, real + 1j * imag)
        margins[name] = margin
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"fc_{name}_hz = {crossing:.3f}")
    worst = min(margins, key=margins.get)
    print(f"phase_margin_deg = {margins[worst]:.2f}")
    print(f"worst_loop_{worst} = 1")


if __name__ == "__main__":
    deck.command("stability", main, measure.MeasureError)

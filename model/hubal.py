"""Behavioural model of the Hubal filter.

Each OTA comes from the ota bench at the corner: gm(s) = gm / (1 + s tau) from its inputs into its
output, go + s Co at the output, gin + s Cin between the inputs and gcm + s Ccm from each input to vcm,
an input offset and an input noise density. Capacitors come from the filter netlist and the kit's
cap_cmim and cparasitic figures, plus the 2 pF load at vout.

Node equations, voltages against vcm, input Vd on vinp (G5, G6 and G7 are pairs):
    H:  s CH H = gm1(s) Vd + gm2(s) (B - H) - (go1 + go2 + s Co1 + s Co2) H - ...
    A:  s CA A = -gm3(s) H - (go3 + s Co3) A - ...
    B:  s CB B = gm4(s) (A - H) - (go4 + s Co4) B - ...
    P:  s C3 P = 2 gm5(s) (H - L) - 2 gm7(s) P - 2 (go5 + go7 + s Co5 + s Co7) P - ...
    L:  s C4 L = 2 gm6(s) P - 2 (go6 + s Co6) L - ...
where ... stands for the input admittances on that node. Ideal OTAs give the textbook sections:
    H/Vd = (gm1/gm2) s^2 / (s^2 + s gm4/CB + gm3 gm4/(CA CB)),   w = gm/sqrt(CA CB), Q = sqrt(CB/CA)
    L/H  = 4 gm5 gm6 / (s^2 C3 C4 + s C4 2 gm7 + 4 gm5 gm6),     w = 2 gm/sqrt(C3 C4), Q = sqrt(C3/C4)
Edges are read from H/Vd and L/H with the benches' own measure.py. Each OTA's input noise enters as
gm vn at its output node and is summed in power at vout over 0.5 to 50 Hz, then divided by the peak of
L/Vd.
"""
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

# solved and driven nodes
NODES = ("h", "a", "b", "p", "vout")
DRIVEN = {"vinp": 1.0, "vinn": 0.0, "vcm": 0.0}
# (+, -, out) of each instance in spice/hubal_filter.sp
WIRING = {
    "xg1": ("vinp", "vinn", "h"), "xg2": ("b", "h", "h"), "xg3": ("vcm", "h", "a"), "xg4": ("a", "h", "b"),
    "xg5a": ("h", "vout", "p"), "xg5b": ("h", "vout", "p"), "xg7a": ("vcm", "p", "p"), "xg7b": ("vcm", "p", "p"),
    "xg6a": ("p", "vcm", "vout"), "xg6b": ("p", "vcm", "vout"),
}
# ac sweep of the benches, noise band
SWEEP = (0.5, 100.0, 40)
NOISE_BAND = (0.5, 50.0)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    """One OTA at one corner, in SI units: gm, its lag tau, output conductance and capacitance,
    admittance between the inputs and from each input to vcm, input offset and noise density."""
    gm: float
    go: float = 0.0
    tau: float = 0.0
    cout: float = 0.0
    gin: float = 0.0
    cin: float = 0.0
    gcm: float = 0.0
    ccm: float = 0.0
    offset: float = 0.0
    noise: float = 0.0

    def __post_init__(self):
        for name, number in vars(self).items():
            if not math.isfinite(number):
                raise ModelError(f"OTA {name} is not a finite number")
        if self.gm <= 0:
            raise ModelError(f"OTA gm of {self.gm:g} S is not positive")
        if self.go < 0 or self.noise < 0 or self.tau < 0:
            raise ModelError("OTA output conductance, lag and noise must not be negative")

    def transconductance(self, s):
        return self.gm / (1 + s * self.tau)


# ota bench figures and their scale to SI units
OTA_FIGURES = {"gm10_ns": 1e-9, "gm_delay_us": 1e-6, "gout_ps": 1e-12, "cout_ff": 1e-15, "gin_ps": 1e-12,
               "cin_ff": 1e-15, "gcm_ps": 1e-12, "ccm_ff": 1e-15, "offset_mv": 1e-3, "noise_nv": 1e-9,
               "noise_hz": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, *names):
    """Figures printed as 'name = number' in a log (the last if printed twice); a missing or garbled
    one raises."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not lines:
            raise ModelError(f"{name} was not printed")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise ModelError(f"{name} = {lines[-1]} is not a number")
        found[name] = float(lines[-1])
    return found


def ota_from_log(text):
    """One Ota from the ota bench's log."""
    figures = {name: number * OTA_FIGURES[name] for name, number in printed(text, *OTA_FIGURES).items()}
    if not 1 <= figures["noise_hz"] <= 100:
        raise ModelError(f"the noise density is read at {figures['noise_hz']:g} Hz, outside the filter's band")
    return Ota(gm=figures["gm10_ns"], tau=figures["gm_delay_us"], go=figures["gout_ps"], cout=figures["cout_ff"],
               gin=figures["gin_ps"], cin=figures["cin_ff"], gcm=figures["gcm_ps"], ccm=figures["ccm_ff"],
               offset=figures["offset_mv"], noise=figures["noise_nv"])


@dataclass(frozen=True)
class CapCorner:
    """The kit's cap_cmim area and perimeter figures and the wire-load factor at one corner."""
    area: float = 1.5e-15       # F/um2, cap_carea
    perimeter: float = 40e-18   # F/um, CJSW of cmim_core
    wire: float = 1.0           # cap_cpara, which scales cparasitic


def kit_capacitors(header_text, kit_models):
    """CapCorner of the cap library section that a run's header selects, read from the kit's files."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError("the header selects no cornerCAP.lib section")
    section = match.group(2)
    corner_lib = Path(kit_models) / "cornerCAP.lib"
    text = corner_lib.read_text()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise ModelError(f"{corner_lib}: no section {section}")

    def param(name):
        found = re.search(rf"\.param\s+{name}\s*=\s*(\S+)", body.group(1), re.IGNORECASE)
        if not found:
            raise ModelError(f"{corner_lib}: {section} sets no {name}")
        try:
            return math.prod(float(factor) for factor in found.group(1).split("*"))  # e.g. 1.1*1.5E-15
        except ValueError as error:
            raise ModelError(f"{corner_lib}: {name} = {found.group(1)} is not a number") from error

    core = (Path(kit_models) / "capacitors_mod.lib").read_text()
    cjsw = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*(\S+?)\)?\s", core, re.IGNORECASE)
    if not cjsw:
        raise ModelError("capacitors_mod.lib: no CJSW for cmim_core")
    return CapCorner(area=param("cap_carea"), perimeter=float(cjsw.group(1)), wire=param("cap_cpara"))


def cmim(w_um, l_um, kit=CapCorner()):
    """C of one cap_cmim: area times cap_carea plus perimeter times CJSW."""
    return kit.area * w_um * l_um + kit.perimeter * 2 * (w_um + l_um)


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ModelError(f"{text} is not a value")
    return float(match.group(1)) * UNITS[match.group(2)]


def filter_netlist(text, kit=CapCorner(), load=2e-12):
    """Capacitance at each node of hubal_filter and the OTA positions, from its SPICE text.

    Returns (caps, otas): caps maps H, A, B, P, vout to farads (the cap_cmim capacitors, the wire loads
    and the load at vout), otas maps each instance name to its (+, -, out) nodes.
    """
    match = re.search(r"^\.subckt\s+hubal_filter\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise ModelError("no hubal_filter subcircuit")
    caps = {node: 0.0 for node in NODES}
    caps["vout"] += load
    otas = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if words[-1] == "hubal_ota":
            otas[name] = tuple(words[1:4])
            continue
        if len(words) < 4 or words[3] not in ("cap_cmim", "cparasitic"):
            continue
        node, other = words[1].lower(), words[2].lower()
        if other != "vss" or node not in caps:
            raise ModelError(f"{name}: a capacitor from {node} to {other}, which the model does not hold")
        params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if words[3] == "cap_cmim":
            caps[node] += cmim(value(params["w"]) * 1e6, value(params["l"]) * 1e6, kit)
        else:
            caps[node] += value(params["c"]) * kit.wire
    for node in ("a", "b", "p", "vout"):
        if caps[node] < 1e-12 + (load if node == "vout" else 0):
            raise ModelError(f"no capacitor at node {node}")
    return caps, otas


def check_wiring(otas):
    """The netlist's OTAs must sit where the equations put them; any other wiring is refused."""
    wrong = [name for name in WIRING if otas.get(name) != WIRING[name]]
    extra = sorted(set(otas) - set(WIRING))
    if wrong or extra:
        raise ModelError("the filter is wired other than the model's equations: "
                         + ", ".join(f"{name} {otas.get(name)}" for name in wrong + extra))


@dataclass(frozen=True)
class Filter:
    """The filter at one corner: an Ota for each instance of WIRING and the capacitance at each node."""
    ota: dict
    caps: dict

    def __post_init__(self):
        missing = [name for name in WIRING if name not in self.ota]
        if missing:
            raise ModelError("no OTA for " + ", ".join(missing))
        if set(self.caps) != set(NODES) or any(not (c >= 0 and math.isfinite(c)) for c in self.caps.values()):
            raise ModelError("a capacitance is missing or not a number")

    @classmethod
    def uniform(cls, ota, caps):
        """Every position holds the same OTA, as the ota bench measures it."""
        return cls({name: ota for name in WIRING}, dict(caps))

    def kcl(self, f):
        """The node equations Y(s) V = I at each frequency: Y is (F, 5, 5) over NODES, I the currents
        that the driven input (vinp = 1) injects."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        at = {node: index for index, node in enumerate(NODES)}
        y = np.zeros((s.size, len(NODES), len(NODES)), dtype=complex)
        source = np.zeros((s.size, len(NODES)), dtype=complex)

        def add(row, column, admittance):
            """Current out of node row, into the devices, per volt at node column."""
            if row not in at:
                return
            if column in at:
                y[:, at[row], at[column]] += admittance
            else:
                source[:, at[row]] -= admittance * DRIVEN[column]

        for node in NODES:
            add(node, node, s * self.caps[node])
        for name, (plus, minus, out) in WIRING.items():
            ota = self.ota[name]
            gm = ota.transconductance(s)
            # output
            add(out, plus, -gm)
            add(out, minus, gm)
            add(out, out, ota.go + s * ota.cout)
            # inputs
            y_in = ota.gin + s * ota.cin
            y_cm = ota.gcm + s * ota.ccm
            add(plus, plus, y_in + y_cm)
            add(plus, minus, -y_in)
            add(minus, minus, y_in + y_cm)
            add(minus, plus, -y_in)
        return y, source

    def solve(self, f):
        """Node voltages per volt of Vd, as a dict of arrays over f."""
        y, source = self.kcl(f)
        v = np.linalg.solve(y, source[..., None])[..., 0]
        return {node: v[:, index] for index, node in enumerate(NODES)}

    def highpass(self, f):
        """H/Vd, the highpass section as the benches read it."""
        return self.solve(f)["h"]

    def lowpass(self, f):
        """vout/H, the lowpass section as the benches read it."""
        v = self.solve(f)
        return v["vout"] / v["h"]

    def response(self, f):
        """vout/Vd, the cascade."""
        return self.solve(f)["vout"]

    def transimpedances(self, f):
        """vout per unit current injected at each node, by node: the vout row of Y^-1."""
        y, _ = self.kcl(f)
        inverse = np.linalg.inv(y)
        row = NODES.index("vout")
        return {node: inverse[:, row, index] for index, node in enumerate(NODES)}

    def edges(self, f=None):
        """Lower and upper edge, read as the transistor benches read them (benches/measure.py)."""
        f = sweep() if f is None else f
        v = self.solve(f)
        low = measure.highpass_edge(f, np.abs(v["h"]))
        high = measure.lowpass_edge(f, np.abs(v["vout"] / v["h"]))
        return low, high

    def centre(self, f=None):
        low, high = self.edges(f)
        return math.sqrt(low * high)

    def peak_gain(self, band=NOISE_BAND, points=2000):
        f = np.geomspace(*band, points)
        return float(np.max(np.abs(self.response(f))))

    def noise(self, band=NOISE_BAND, points=2000):
        """Output noise over the band in Vrms, divided by the cascade's peak gain.

        Each OTA adds |gm(s) vn|^2 |Z|^2 at the output, with Z the transimpedance from its output node
        and vn flat at the density that the ota bench reads.
        """
        f = np.geomspace(*band, points)
        s = 2j * np.pi * f
        z = self.transimpedances(f)
        density = np.zeros_like(f)
        for name, (_, _, out) in WIRING.items():
            ota = self.ota[name]
            density += np.abs(ota.transconductance(s) * ota.noise * z[out]) ** 2
        return math.sqrt(np.trapezoid(density, f)) / self.peak_gain(band, points)

    def output_offset(self):
        """vout at DC against vcm from every OTA's input offset, which enters as gm times the offset
        into its output node."""
        z = self.transimpedances(np.array([0.0]))
        return sum(self.ota[name].gm * self.ota[name].offset * z[out][0].real
                   for name, (_, _, out) in WIRING.items())


def sweep(start=SWEEP[0], stop=SWEEP[1], per_decade=SWEEP[2]):
    """The frequencies of ngspice's 'ac dec per_decade start stop'."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def figures(model):
    """The model's printed figures, in hertz, microvolts and millivolts."""
    low, high = model.edges()
    return {"low_edge_hz": low, "high_edge_hz": high, "centre_hz": math.sqrt(low * high),
            "noise_uvrms": model.noise() * 1e6, "peak_gain": model.peak_gain(),
            "offset_out_mv": model.output_offset() * 1e3}


def scaled(ota, factor):
    """The same OTA at factor times its tail current: in weak inversion gm and the mirror's pole follow
    the current; the gates' admittance and the junctions at the output do not."""
    if not (factor > 0 and math.isfinite(factor)):
        raise ModelError(f"a tail current ratio of {factor} is not a positive number")
    return replace(ota, gm=ota.gm * factor, tau=ota.tau / factor)


def with_ota(model, **changes):
    """The same filter with the given instances' OTAs replaced."""
    return replace(model, ota={**model.ota, **changes})

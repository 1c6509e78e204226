#!/usr/bin/env python3
"""Long sweeps of the behavioural model: channels with mismatch, before and after the search.

Every block's spread comes from mismatch samples of its own bench (tools/sweep.toml), and its nominal
value from the same bench on nominal models at that corner. A channel is ten filter OTAs with their own
gm and output conductance on one shared bias chain and DAC, and a replica of N OTAs, CR, the ladder,
the switches and the comparator for the search.

The search is the SAR of hubal_cal. A trial at code c keeps its bit when the replica's ramp stays
below the threshold. With v the ramp node r against t0 and C = CR + Cp,
    C dv/dt =  sum_k I_k(+dV) - N go v - L(v),    0 < t < T,   v(0) = 0
    v(T+)   = -v(T) CR / C
    C dv/dt = -sum_k J_k(-dV) - N go v - L(v),    T < t < 2T
    ramp(c) = -v(2T),   threshold = Vth + trip
    I_k(+dV) = t(c) (S+_k g(dV)/g(dVb) + Z_k),   J_k(-dV) = t(c) (S-_k g(-dV)/g(-dVb) - Z_k)
where T is 16 clock periods, S+_k and S-_k are replica OTA k's own currents at the ota bench's step
dVb (step_pos_pa, step_neg_pa, so each follows its own fold), Z_k its current at zero input
(iout_zero), g the ota bench's Iout-Vin sweep less its value at zero, which carries the channel's own
dV, and t(c) the tail at code c against code 12. Cp is the rest of the ramp node (wire load, the OTAs'
cout, the comparator's cin_ff and the switches' junctions), go the OTAs' output conductance, L(v) the
current that the switches and the comparator draw from r, and trip the comparator's trip error at the
ramp's slope (the mean of the comparator bench's delay_mv). r is held at t0 while CR is flipped, so Cp
loses its share of the first half. With go = L = 0 the ramp is Q1 CR / C^2 + Q2 / C, Q1 and Q2 the
two halves' charges.
"""
import argparse
import csv
import math
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hubal  # noqa: E402
import measure  # noqa: E402  (benches/measure.py, on the path through hubal)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")
CHANNELS = 1000
SEED = 1
NOMINAL_CODE = 12
BITS = 5
CLOCK_HZ = 4096.0
HALF_RAMP_CLOCKS = 16
RK4_STEPS = 16
TARGETS = (8.0, 12.0)
TOLERANCE = 0.10
YIELD_TARGET = 99.7

# sampled rows of tools/sweep.toml and the bench figure that each one holds
SAMPLED = {
    "ota": ("gm10_ns", "gout_ps", "tail_pa", "step_pos_pa", "step_neg_pa", "iout_zero"),
    "bias": ("tail_pa", "divide0", "divide12", "divide31"),
    "dac": ("i0_na", "i12_na", "i31_na"),
    "ladder": ("dv_mv", "vth_mv"),
    "comparator": ("offset_mv", "delay_mv", "cin_ff", "ileak_far_pa", "ileak_high_pa", "ileak_low_pa"),
}
# benches with a nominal run; the comparator's nominal figures are the means of its samples
NOMINAL_RUNS = ("ota", "bias", "dac", "ladder", "switches")
# where the benches hold r against t0 (the comparator's inp sits 150 mV below t0)
SWITCH_LEAKS = {"leak_r_low_pa": -0.15, "leak_r_mid_pa": -0.075, "leak_r_up_pa": 0.075}
SWITCH_CAPS = ("c_r_low_ff", "c_r_mid_ff", "c_r_up_ff")
COMPARATOR_LEAKS = {"ileak_low_pa": -0.2, "ileak_high_pa": -0.1, "ileak_far_pa": 0.0}
MINIMUM_SAMPLES = 3


class SweepError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# reading the sample runs


def values_table(path, missing):
    """Rows of a signoff values.csv after its header check; missing says what an absent file lacks."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file ({missing})")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise SweepError(f"{path}: not a signoff values table")
    return rows


def read_values(path, corner):
    """Nominal value and mismatch samples of every sweep row at one corner, from signoff's values.csv.

    Returns (nominal, samples, left_out): nominal maps a bench to its nominal row's value, samples maps
    (bench, figure) to the sample values in sample order, and left_out maps a bench whose samples came
    from its run logs to the failed runs and their reasons. Rows other than ours are skipped; any of
    ours that is garbled, missing or short of samples raises.
    """
    rows = values_table(path, "run the sample benches first")
    nominal, numbered = {}, {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or not row[0].startswith("sweep_"):
            continue
        if len(row) < 3:
            raise SweepError(f"{path}:{number}: short row {row}")
        name, where, text = row[:3]
        match = re.fullmatch(rf"{re.escape(corner)}(?: sample (\d+))?", where)
        if not match:
            raise SweepError(f"{path}:{number}: {name} at '{where}', not at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise SweepError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: {name} = {text}")
        if match.group(1) is None:
            if not name.endswith("_nominal"):
                raise SweepError(f"{path}:{number}: {name} has a nominal value where samples were asked for")
            nominal[name[len("sweep_"):-len("_nominal")]] = value
        else:
            numbered.setdefault(name, {})[int(match.group(1))] = value

    missing = [bench for bench in NOMINAL_RUNS if bench not in nominal]
    if missing:
        raise SweepError(f"{path}: no nominal run of the " + ", ".join(missing) + f" bench at {corner}")
    samples, left_out = {}, {}
    for bench, figures in SAMPLED.items():
        found = {figure: numbered.get(f"sweep_{bench}_{figure}", {}) for figure in figures}
        if not any(found.values()):
            # signoff gives no value of a row when one of its sample runs fails, so the runs are read
            found, failed = sample_logs(path.parent, bench, corner, figures)
            if failed:
                left_out[bench] = failed
        for figure in figures:
            numbers = sorted(found[figure])
            if len(numbers) < MINIMUM_SAMPLES:
                raise SweepError(f"{path}: {len(numbers)} samples of {bench}.{figure} at {corner}, "
                                 f"at least {MINIMUM_SAMPLES} needed")
            expected = sorted(set(range(1, len(numbers) + len(left_out.get(bench, {})) + 1))
                              - set(left_out.get(bench, {})))
            if numbers != expected:
                raise SweepError(f"{path}: samples of {bench}.{figure} are not numbered 1 to {len(numbers)}")
            samples[bench, figure] = [found[figure][index] for index in numbers]
    return nominal, samples, left_out


def sample_logs(spec, bench, corner, figures):
    """Figures of a bench's sample runs read from their logs (spec/BENCH/CORNER_sample_N/run.log).

    Returns ({figure: {N: value}}, {N: reason}): a run whose log reports an error is left out with
    its first error line as the reason; a log that lacks a figure, or a missing run, raises.
    """
    folders = {}
    for folder in (Path(spec) / bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    if not folders:
        raise SweepError(f"{spec}: no sample runs of the {bench} bench at {corner}")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise SweepError(f"{spec}/{bench}: sample runs at {corner} are not numbered 1 to {len(folders)}")
    found, failed = {figure: {} for figure in figures}, {}
    for number, folder in sorted(folders.items()):
        log = folder / "run.log"
        if not log.is_file():
            raise SweepError(f"{log}: no such file")
        text = log.read_text()
        error = re.search(r"^Error: .*$", text, re.MULTILINE)
        if error:
            failed[number] = error.group(0)
            continue
        try:
            values = hubal.printed(text, *figures)
        except hubal.ModelError as reason:
            raise SweepError(f"{log}: {reason}") from None
        for figure, value in values.items():
            found[figure][number] = value
    return found, failed


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not (folder / "run.log").is_file():
        raise SweepError(f"{folder}: no nominal run of the {bench} bench")
    return folder


def read_curve(path):
    """The ota bench's Iout against the differential input, sorted by input."""
    try:
        _, (vdiff, iout, _) = measure.read_wrdata(path, 3)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from error
    order = np.argsort(vdiff)
    vdiff, iout = vdiff[order], iout[order]
    # the saturated ends ripple by a few tenths of a picoampere, which is allowed
    span = iout[-1] - iout[0]
    if vdiff[0] > -0.05 or vdiff[-1] < 0.05 or span <= 0 or np.min(np.diff(iout)) < -0.01 * span:
        raise SweepError(f"{path}: not a rising Iout sweep over +-50 mV")
    return vdiff, iout


def cap_sigma(kit_models):
    """Relative sigma of cap_cmim per sqrt(um2), from the kit's mismatch model."""
    text = (Path(kit_models) / "capacitors_mod_mismatch.lib").read_text()
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    found = body and re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", body.group(1))
    if not found:
        raise SweepError("capacitors_mod_mismatch.lib: no mismatch figure for cap_cmim")
    return float(found.group(1))


def replica_netlist(text, kit):
    """CR, its area, the wire load on the ramp node r and the number of OTAs driving r, from
    hubal_replica's SPICE text."""
    match = re.search(r"^\.subckt\s+hubal_replica\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise SweepError("no hubal_replica subcircuit")
    cr, area, wire, otas = None, None, 0.0, 0
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) < 4 or words[0].startswith("*"):
            continue
        if words[-1] == "hubal_ota":
            if words[3].lower() != "r":
                raise SweepError(f"{words[0]}: a replica OTA whose output is not r")
            otas += 1
            continue
        params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if words[3] == "cap_cmim":
            if cr is not None:
                raise SweepError("the replica holds more than one cap_cmim")
            w, l = hubal.value(params["w"]) * 1e6, hubal.value(params["l"]) * 1e6
            cr, area = hubal.cmim(w, l, kit), w * l
        elif words[3] == "cparasitic" and "r" in (words[1].lower(), words[2].lower()):
            wire += hubal.value(params["c"]) * kit.wire
    if cr is None:
        raise SweepError("no CR in hubal_replica")
    if otas == 0:
        raise SweepError("no OTA drives r in hubal_replica")
    return cr, area, wire, otas


# ---------------------------------------------------------------------------------------------
# one corner's blocks


@dataclass(frozen=True)
class Spread:
    nominal: float
    sigma: float
    count: int


def spread(nominal, samples):
    values = np.asarray(samples, dtype=float)
    return Spread(float(nominal), float(np.std(values, ddof=1)), len(values))


def relative(samples):
    """Sigma of samples over their mean."""
    values = np.asarray(samples, dtype=float)
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


@dataclass(frozen=True)
class Leak:
    """Current that a block draws from r, piecewise linear in r against t0 and flat beyond its points."""
    volts: tuple
    amps: tuple

    def __call__(self, v):
        return np.interp(v, self.volts, self.amps)


@dataclass(frozen=True)
class Blocks:
    """Everything the sweep draws from at one corner, in SI units."""
    filter: hubal.Filter          # nominal, every position the ota bench's OTA
    curve: tuple                  # (vdiff, iout) of the nominal OTA
    ota_gm: float                 # relative sigma of an OTA's own gm
    ota_go: Spread
    step: tuple                   # (S+, S-, Z) of the nominal OTA at the ota bench's dV
    step_cov: tuple               # their covariance over the samples, each at the nominal tail
    step_dv: float                # the ota bench's dV
    chain: float                  # relative sigma of the tail from bias and DAC
    dac_low: Spread               # Itune(0) / Itune(12)
    dac_high: Spread              # Itune(31) / Itune(12)
    divide_low: Spread            # divide-down ratio at code 0 over that at code 12
    divide_high: Spread           # the same at code 31
    dv: Spread
    vth: Spread
    trip: Spread                  # at the ramp's slope, offset included
    comparator_offset: Spread     # static, for the table only
    cr: Spread
    replicas: int                 # OTAs on r
    ip_tail: float                # the IP's tail at code 12 against the ota bench's
    ota_tail: float               # the ota bench's tail
    cp: dict                      # rest of the ramp node by part
    leak_switches: Leak
    leak_comparator: Leak
    left_out: dict = field(default_factory=dict)   # bench -> {sample: reason}, runs that failed
    replica_ramp: Spread = None   # the replica bench's ramp over its tail against nominal, when its samples are read

    @property
    def cp_total(self):
        return sum(self.cp.values())


def step_samples(samples):
    """(S+, S-, Z) of every ota sample, each scaled to the mean tail so that the bias chain's part
    stays out of it."""
    tails = np.array(samples["ota", "tail_pa"])
    rows = np.array([samples["ota", "step_pos_pa"], samples["ota", "step_neg_pa"],
                     np.array(samples["ota", "iout_zero"]) * 1e12]) * 1e-12
    return rows * (np.mean(tails) / tails)


def load_corner(spec, corner, kit_models=None, ip_tail=1.0):
    """Blocks at one corner from a signoff output folder of tools/sweep.toml (its spec/ folder), with
    ip_tail the IP's tail at code 12 against the ota bench's."""
    spec = Path(spec)
    nominal, samples, left_out = read_values(spec / "values.csv", corner)

    ota_run = run_folder(spec, "ota", corner)
    ota_log = (ota_run / "run.log").read_text()
    ota = hubal.ota_from_log(ota_log)
    step = hubal.printed(ota_log, "dv_mv", "step_pos_pa", "step_neg_pa", "iout_zero", "tail_pa")
    deck = (ota_run / "run.sp").read_text()
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s", deck, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SweepError(f"{ota_run}/run.sp selects no capacitor corner")
    kit_models = Path(found.group(1)).parent if kit_models is None else Path(kit_models)
    kit = hubal.kit_capacitors(deck, kit_models)
    caps, otas = hubal.filter_netlist((ROOT / "spice" / "hubal_filter.sp").read_text(), kit)
    hubal.check_wiring(otas)
    cr, area, wire, replicas = replica_netlist((ROOT / "spice" / "hubal_replica.sp").read_text(), kit)

    bias = hubal.printed((run_folder(spec, "bias", corner) / "run.log").read_text(),
                         "divide0", "divide12", "divide31")
    divide_low = [low / mid for low, mid in zip(samples["bias", "divide0"], samples["bias", "divide12"])]
    divide_high = [high / mid for high, mid in zip(samples["bias", "divide31"], samples["bias", "divide12"])]
    dac = hubal.printed((run_folder(spec, "dac", corner) / "run.log").read_text(), "i0_na", "i12_na", "i31_na")
    ladder = hubal.printed((run_folder(spec, "ladder", corner) / "run.log").read_text(), "dv_mv", "vth_mv")
    switches = hubal.printed((run_folder(spec, "switches", corner) / "run.log").read_text(),
                             *SWITCH_LEAKS, *SWITCH_CAPS)

    own_gm = [gm / tail for gm, tail in zip(samples["ota", "gm10_ns"], samples["ota", "tail_pa"])]
    dac_low = [low / mid for low, mid in zip(samples["dac", "i0_na"], samples["dac", "i12_na"])]
    dac_high = [high / mid for high, mid in zip(samples["dac", "i31_na"], samples["dac", "i12_na"])]
    trip = np.array(samples["comparator", "delay_mv"]) * 1e-3
    offset = np.array(samples["comparator", "offset_mv"]) * 1e-3

    def mean(bench, figure):
        return float(np.mean(samples[bench, figure]))

    return Blocks(
        filter=hubal.Filter.uniform(ota, caps),
        curve=read_curve(ota_run / "ota_sweep.txt"),
        ota_gm=relative(own_gm),
        ota_go=spread(ota.go, np.array(samples["ota", "gout_ps"]) * 1e-12),
        step=(step["step_pos_pa"] * 1e-12, step["step_neg_pa"] * 1e-12, step["iout_zero"]),
        step_cov=tuple(map(tuple, np.cov(step_samples(samples)))),
        step_dv=step["dv_mv"] * 1e-3,
        chain=relative(samples["bias", "tail_pa"]),
        dac_low=spread(dac["i0_na"] / dac["i12_na"], dac_low),
        dac_high=spread(dac["i31_na"] / dac["i12_na"], dac_high),
        divide_low=spread(bias["divide0"] / bias["divide12"], divide_low),
        divide_high=spread(bias["divide31"] / bias["divide12"], divide_high),
        dv=spread(ladder["dv_mv"] * 1e-3, np.array(samples["ladder", "dv_mv"]) * 1e-3),
        vth=spread(ladder["vth_mv"] * 1e-3, np.array(samples["ladder", "vth_mv"]) * 1e-3),
        trip=Spread(float(np.mean(trip)), float(np.std(trip, ddof=1)), len(trip)),
        comparator_offset=spread(float(np.mean(offset)), offset),
        cr=Spread(cr, cr * cap_sigma(kit_models) / math.sqrt(area), 0),
        replicas=replicas,
        ip_tail=ip_tail,
        ota_tail=step["tail_pa"] * 1e-12,
        cp={"wire": wire, "OTA outputs": replicas * ota.cout, "comparator input": mean("comparator", "cin_ff") * 1e-15,
            "switches": float(np.mean([switches[name] for name in SWITCH_CAPS])) * 1e-15},
        leak_switches=Leak(tuple(SWITCH_LEAKS.values()), tuple(switches[name] * 1e-12 for name in SWITCH_LEAKS)),
        leak_comparator=Leak(tuple(COMPARATOR_LEAKS.values()),
                             tuple(mean("comparator", name) * 1e-12 for name in COMPARATOR_LEAKS)),
        left_out=left_out,
    )


# ---------------------------------------------------------------------------------------------
# channels


@dataclass(frozen=True)
class Channel:
    filter_gm: tuple      # own gm factor of each filter OTA, in WIRING order
    filter_go: tuple
    replica_steps: tuple  # (S+, S-, Z) of each replica OTA at the nominal tail, A
    chain: float          # tail factor of bias and DAC at code 12
    dac_low: float
    dac_high: float
    divide_low: float
    divide_high: float
    dv: float
    vth: float
    trip: float
    cr: float
    replica_factor: float = 1.0   # the channel's replica ramp against the nominal one, from the replica bench

def nominal_channel(blocks):
    return Channel(filter_gm=(1.0,) * len(hubal.WIRING), filter_go=(blocks.ota_go.nominal,) * len(hubal.WIRING),
                   replica_steps=(tuple(blocks.step),) * blocks.replicas, chain=1.0,
                   dac_low=blocks.dac_low.nominal, dac_high=blocks.dac_high.nominal,
                   divide_low=blocks.divide_low.nominal, divide_high=blocks.divide_high.nominal, dv=blocks.dv.nominal,
                   vth=blocks.vth.nominal, trip=blocks.trip.nominal, cr=blocks.cr.nominal)


def draw(blocks, count, seed):
    """count channels drawn with a fixed seed; the same seed gives the same channels."""
    rng = np.random.default_rng(seed)
    otas = len(hubal.WIRING)

    def normal(item, size=None):
        return rng.normal(item.nominal, item.sigma, size)

    # with the replica bench's samples the replica OTAs keep the nominal step, as the samples hold their
    # mismatch; the draw is still made, so that every later figure takes the same random numbers
    step_cov = blocks.step_cov if blocks.replica_ramp is None else np.zeros_like(blocks.step_cov)
    channels = []
    for _ in range(count):
        steps = rng.multivariate_normal(blocks.step, step_cov, blocks.replicas)
        factor = 1.0 if blocks.replica_ramp is None else normal(blocks.replica_ramp)
        channels.append(Channel(
            filter_gm=tuple(rng.normal(1.0, blocks.ota_gm, otas)),
            filter_go=tuple(np.maximum(normal(blocks.ota_go, otas), 0.0)),
            replica_steps=tuple(tuple(float(value) for value in row) for row in steps),
            chain=rng.normal(1.0, blocks.chain),
            dac_low=normal(blocks.dac_low), dac_high=normal(blocks.dac_high),
            divide_low=normal(blocks.divide_low), divide_high=normal(blocks.divide_high),
            dv=normal(blocks.dv), vth=normal(blocks.vth), trip=normal(blocks.trip), cr=normal(blocks.cr),
            replica_factor=factor))
    return channels


# mismatch that moves the search, by the Blocks fields that carry it
SEARCH_SOURCES = {
    "replica": ("step_cov", "replica_ramp"),
    "ladder dV": ("dv",),
    "ladder Vth": ("vth",),
    "comparator trip error": ("trip",),
    "CR": ("cr",),
    "bias chain and DAC": ("chain", "dac_low", "dac_high", "divide_low", "divide_high"),
}
SPREAD_FIELDS = ("ota_gm", "ota_go", "step_cov", "chain", "dac_low", "dac_high", "divide_low", "divide_high",
                 "dv", "vth", "trip", "cr", "replica_ramp")


def isolated(blocks, fields):
    """The same blocks with every spread but those of fields set to zero."""
    changes = {}
    for name in SPREAD_FIELDS:
        if name in fields:
            continue
        item = getattr(blocks, name)
        if item is None:
            continue
        if isinstance(item, Spread):
            changes[name] = replace(item, sigma=0.0)
        elif name == "step_cov":
            changes[name] = tuple((0.0,) * len(row) for row in item)
        else:
            changes[name] = 0.0
    return replace(blocks, **changes)


CODES = np.arange(2 ** BITS)


def crossing(blocks, channel):
    """The code, as a real number, at which the ramp meets the threshold; the search truncates it."""
    ramps = ramp(blocks, channel, CODES)
    return float(np.interp(channel.vth + channel.trip, ramps, CODES, left=-0.5, right=2 ** BITS - 0.5))


def centre(blocks, channel, near):
    """The code, as a real number, at which the channel's edges' relative errors are equal and
    opposite (measure.centre_code), from the model's edges at the five codes around near."""
    codes = range(max(0, near - 2), min(2 ** BITS - 1, near + 2) + 1)
    found = {code: edges(blocks, channel, code) for code in codes}
    if any(edge is None for edge in found.values()):
        raise SweepError(f"edges not read near code {near}")
    try:
        return measure.centre_code(found)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from None


def centring_cr(blocks, channel, target, iterations=60):
    """CR at which the channel's ramp meets its threshold at code target: the ramp's equation solved
    for CR, by bisection. A larger CR slows the ramp and moves the crossing up."""
    def miss(cr):
        return crossing(blocks, replace(channel, cr=cr)) - target

    low, high = channel.cr / 2, channel.cr * 2
    if not miss(low) < 0 < miss(high):
        raise SweepError(f"no CR between {low * 1e12:.2f} and {high * 1e12:.2f} pF puts the crossing at {target:.2f}")
    for _ in range(iterations):
        middle = (low + high) / 2
        low, high = (middle, high) if miss(middle) < 0 else (low, middle)
    return (low + high) / 2


def code_spread(blocks, count, seed):
    """Sigma of the crossing code with one source of mismatch at a time, in LSB. The searched code
    itself is not used, because its truncation gives a code near a step a sigma of 0.5 LSB from
    any spread at all."""
    result = {}
    for source, fields in SEARCH_SOURCES.items():
        alone = isolated(blocks, fields)
        result[source] = float(np.std([crossing(alone, channel) for channel in draw(alone, count, seed)], ddof=1))
    every = [crossing(blocks, channel) for channel in draw(blocks, count, seed)]
    result["all together"] = float(np.std(every, ddof=1))
    return result


def tail(blocks, channel, code):
    """Tail current at code against the ota bench's at code 12: the IP's own tail, the chain, the DAC's
    Itune(code) and the divide-down mirror's ratio at that current."""
    codes = (0, NOMINAL_CODE, 2 ** BITS - 1)
    itune = np.interp(code, codes, (channel.dac_low, 1.0, channel.dac_high))
    divide = np.interp(code, codes, (channel.divide_low, 1.0, channel.divide_high))
    return blocks.ip_tail * channel.chain * itune * divide


def integrate(v, slope, duration, steps=RK4_STEPS):
    """v after duration of dv/dt = slope(v), classical Runge-Kutta."""
    h = duration / steps
    for _ in range(steps):
        k1 = slope(v)
        k2 = slope(v + h / 2 * k1)
        k3 = slope(v + h / 2 * k2)
        k4 = slope(v + h * k3)
        v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return v


def step_currents(blocks, channel):
    """Sum over the replica OTAs of the current into r at +dV and out of r at -dV, at code 12."""
    vdiff, iout = blocks.curve
    zero = np.interp(0.0, vdiff, iout)

    def fold(v):
        return np.interp(v, vdiff, iout) - zero

    up = fold(channel.dv) / fold(blocks.step_dv)
    down = fold(-channel.dv) / fold(-blocks.step_dv)
    steps = np.array(channel.replica_steps)
    return float(np.sum(steps[:, 0] * up + steps[:, 2])), float(np.sum(steps[:, 1] * down - steps[:, 2]))


def ramp(blocks, channel, code):
    """Replica ramp in volts at the end of a trial at code (a number or an array of codes)."""
    scale = tail(blocks, channel, code) * channel.replica_factor
    first, second = step_currents(blocks, channel)
    capacitance = channel.cr + blocks.cp_total
    conductance = blocks.replicas * blocks.ota_go.nominal
    half = HALF_RAMP_CLOCKS / CLOCK_HZ

    def drawn(v):
        return conductance * v + blocks.leak_switches(v) + blocks.leak_comparator(v)

    v = integrate(np.zeros_like(scale, dtype=float), lambda v: (first * scale - drawn(v)) / capacitance, half)
    v = -v * channel.cr / capacitance
    v = integrate(v, lambda v: (-second * scale - drawn(v)) / capacitance, half)
    return -v


def search(ramp_at, threshold, bits=BITS):
    """hubal_cal's SAR, MSB first: a trial keeps its bit when the ramp stays below the threshold."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if ramp_at(trial) < threshold:
            code = trial
    return code


def calibrate(blocks, channel):
    ramps = ramp(blocks, channel, CODES)
    return search(lambda code: ramps[code], channel.vth + channel.trip)


def channel_filter(blocks, channel, code):
    """The channel's filter at code: each OTA's own gm and go, all on the channel's tail."""
    factor = tail(blocks, channel, code)
    nominal = blocks.filter.ota[next(iter(hubal.WIRING))]
    otas = {name: hubal.scaled(replace(nominal, gm=nominal.gm * gm, go=go), factor)
            for name, gm, go in zip(hubal.WIRING, channel.filter_gm, channel.filter_go)}
    return hubal.Filter(otas, blocks.filter.caps)


def edges(blocks, channel, code):
    """(low, high) in Hz, or None when an edge can't be read."""
    try:
        return channel_filter(blocks, channel, code).edges()
    except (measure.MeasureError, hubal.ModelError, np.linalg.LinAlgError):
        return None


# ---------------------------------------------------------------------------------------------
# statistics


def within(low, high):
    return abs(low / TARGETS[0] - 1) <= TOLERANCE and abs(high / TARGETS[1] - 1) <= TOLERANCE


@dataclass(frozen=True)
class Summary:
    channels: int
    failed: int
    passed: int
    low: tuple    # mean, sigma, min, max
    high: tuple

    @property
    def yield_pct(self):
        return 100.0 * self.passed / self.channels


def summary(results):
    """Yield and edge spread of a list of (low, high) or None; a failed channel counts against the yield."""
    good = [edge for edge in results if edge is not None]
    if not good:
        raise SweepError("no channel gave its edges")
    low, high = (np.array(values) for values in zip(*good))

    def stats(values):
        return (float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0,
                float(np.min(values)), float(np.max(values)))

    return Summary(len(results), len(results) - len(good), sum(within(*edge) for edge in good),
                   stats(low), stats(high))


def best_code(blocks, channel, start=NOMINAL_CODE, known=None):
    """The code whose edges lie closest to the targets, found in a window of five codes around start
    that follows the best one, as the calibration bench does; known holds edges already read."""
    found = dict(known or {})
    low, high = max(0, start - 2), min(2 ** BITS - 1, start + 2)
    for _ in range(2 ** BITS):
        for code in range(low, high + 1):
            if code not in found:
                found[code] = edges(blocks, channel, code)
        window = {code: found[code] for code in range(low, high + 1) if found[code] is not None}
        if not window:
            break
        best = measure.best_code(window)
        if (best > low or low == 0) and (best < high or high == 2 ** BITS - 1):
            return best
        low, high = max(0, best - 2), min(2 ** BITS - 1, best + 2)

    # no readable edges near start, so every code is read
    every = {code: found[code] if code in found else edges(blocks, channel, code) for code in CODES}
    readable = {code: edge for code, edge in every.items() if edge is not None}
    if not readable:
        raise SweepError("no code gives readable edges")
    return measure.best_code(readable)


# ---------------------------------------------------------------------------------------------
# the reference run of signoff/hubal.toml


def reference_mismatch(spec):
    """The mismatch bench's samples at typical: low and high edge errors in percent."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path}: no such file (a signoff run of signoff/hubal.toml is needed)")
    found = {"mismatch_low_edge": {}, "mismatch_high_edge": {}}
    with path.open(newline="") as handle:
        for row in csv.reader(handle):
            if row and row[0] in found:
                match = re.fullmatch(r"typical sample (\d+)", row[1])
                if not match:
                    raise SweepError(f"{path}: {row[0]} at '{row[1]}'")
                try:
                    found[row[0]][int(match.group(1))] = float(row[2])
                except ValueError:
                    raise SweepError(f"{path}: {row[0]} = '{row[2]}' is not a number") from None
    if any(len(values) < MINIMUM_SAMPLES for values in found.values()):
        raise SweepError(f"{path}: no mismatch samples at typical")
    return [list(values.values()) for values in found.values()]


def reference_codes(spec, corner):
    """code_cal and code_best that the calibration bench printed at a corner. A run that stopped during
    its edge runs gives the code of its search's own log and None for the best code."""
    path = Path(spec) / "calibration" / corner / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no calibration run at {corner}")
    try:
        found = hubal.printed(path.read_text(), "code_cal", "code_best")
        return int(found["code_cal"]), int(found["code_best"])
    except hubal.ModelError:
        search = path.parent / "search.log"
        if not search.is_file():
            raise SweepError(f"{path}: no code_cal and no search log at {corner}") from None
    code = hubal.printed(search.read_text(), "code_cal")["code_cal"]
    if abs(code - round(code)) > 0.05 or not 0 <= round(code) < 2 ** BITS:
        raise SweepError(f"{search}: code_cal = {code} is not a code")
    return round(code), None


def reference_model_error(spec, corner):
    """The model bench's centre error at the IP's own tail, in percent."""
    path = Path(spec) / "model" / corner / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no model bench run at {corner}")
    return hubal.printed(path.read_text(), "centre_error_pct")["centre_error_pct"]


def reference_tail(spec, corner):
    """The IP's tail at code 12 against the ota bench's, from the model bench (filter_tail_pa, read at
    the IP's pbias diode, over ota_tail_pa)."""
    path = Path(spec) / "model" / corner / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no model bench run at {corner}")
    found = hubal.printed(path.read_text(), "filter_tail_pa", "ota_tail_pa")
    if not found["ota_tail_pa"] > 0 or not found["filter_tail_pa"] > 0:
        raise SweepError(f"{path}: a tail current that is not positive")
    return found["filter_tail_pa"] / found["ota_tail_pa"]


def replica_ramp(folder, corner):
    """The replica bench's ramp at code 12 and its two halves, in mV, from a signoff output folder."""
    path = Path(folder) / "spec" / "replica" / corner / "run.log"
    if not path.is_file():
        raise SweepError(f"{path}: no replica bench run at {corner}")
    found = hubal.printed(path.read_text(), "first_half_mv", "flip_mv", "ramp_mv", "tail_pa")
    # a stalled bias once gave a first half of twice the current and no second half
    second = found["ramp_mv"] - found["flip_mv"]
    if not 0.5 < second / found["first_half_mv"] < 2.0:
        raise SweepError(f"{path}: halves of {found['first_half_mv']:.1f} and {second:.1f} mV, which is no ramp")
    return found


def replica_samples(folder, corner):
    """The replica bench's ramp over its tail at each mismatch sample against its nominal run, as a Spread
    of factors, and the sample runs that failed. Both come from the runs' logs, as the ramp is the
    replica's own block figure with the OTAs, switches and sinks drawn together; the tail divides out the
    bias chain's and DAC's part, which the sweep draws on its own."""
    spec = Path(folder) / "spec"
    nominal = replica_ramp(folder, corner)
    found, failed = sample_logs(spec, "replica", corner, ("ramp_mv", "tail_pa"))
    numbers = sorted(found["ramp_mv"])
    if len(numbers) < MINIMUM_SAMPLES:
        raise SweepError(f"{spec}/replica: {len(numbers)} samples at {corner}, at least {MINIMUM_SAMPLES} needed")
    base = nominal["ramp_mv"] / nominal["tail_pa"]
    factors = [found["ramp_mv"][n] / found["tail_pa"][n] / base for n in numbers]
    return Spread(float(np.mean(factors)), float(np.std(factors, ddof=1)), len(factors)), failed


def with_replica_samples(blocks, ramp, failed):
    """blocks with the replica's spread taken from the replica bench's samples: each channel's ramp gets
    one factor drawn from them, and draw() gives the replica OTAs the nominal step currents, as the
    bench's samples already hold their mismatch. step_cov stays the ota bench's, for its table."""
    left_out = dict(blocks.left_out)
    if failed:
        left_out["replica"] = failed
    return replace(blocks, replica_ramp=ramp, left_out=left_out)


def model_halves(blocks, channel, code=NOMINAL_CODE):
    """The model's first half, the ramp just after the flip and the whole ramp at code, in mV."""
    scale = tail(blocks, channel, code)
    first, _ = step_currents(blocks, channel)
    capacitance = channel.cr + blocks.cp_total
    conductance = blocks.replicas * blocks.ota_go.nominal
    half = HALF_RAMP_CLOCKS / CLOCK_HZ
    v = integrate(0.0, lambda v: (first * scale - conductance * v - blocks.leak_switches(v)
                                  - blocks.leak_comparator(v)) / capacitance, half)
    return {"first_half_mv": 1e3 * v, "flip_mv": 1e3 * v * channel.cr / capacitance,
            "ramp_mv": 1e3 * float(ramp(blocks, channel, code)), "tail_pa": 1e12 * blocks.ota_tail * scale}


def sigma_interval(sigma, count):
    """95% interval of a normal population's sigma from count samples: chi-square quantiles from the
    table for 7, 19 and 20 degrees, and the Wilson-Hilferty approximation for any other count from 10."""
    quantiles = {7: (1.690, 16.013), 19: (8.907, 32.852), 20: (9.591, 34.170)}
    degrees = count - 1
    if degrees in quantiles:
        low, high = quantiles[degrees]
    elif count >= 10:
        low, high = (degrees * (1 - 2 / (9 * degrees) + z * math.sqrt(2 / (9 * degrees))) ** 3 for z in (-1.96, 1.96))
    else:
        raise SweepError(f"no chi-square quantiles for {count} samples")
    return sigma * math.sqrt(degrees / high), sigma * math.sqrt(degrees / low)


def from_any(folders, reader, *args):
    """reader's answer from the first reference folder that holds what it reads, and that folder."""
    errors = []
    for folder in folders:
        try:
            return reader(Path(folder) / "spec", *args), folder
        except (SweepError, hubal.ModelError) as error:
            errors.append(str(error))
    raise SweepError("; ".join(errors))


# ---------------------------------------------------------------------------------------------
# transistor Monte Carlo of the calibration bench

MONTECARLO_FIGURES = ("code_offset_lsb", "code_cal", "code_best", "low_edge_hz", "high_edge_hz")


def read_montecarlo(folder):
    """Per-sample calibration figures of a signoff output folder, by corner: a list of dicts, one a
    sample, from its montecarlo_* rows."""
    folder = Path(folder)
    path = folder / "spec" / "values.csv"
    if not folder.is_dir():
        raise SweepError(f"{folder}: no such Monte Carlo folder")
    rows = values_table(path, "in the Monte Carlo folder")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or not row[0].startswith("montecarlo_"):
            continue
        figure = next((name for name in MONTECARLO_FIGURES if row[0].endswith(name)), None)
        if figure is None:
            continue
        if len(row) < 3:
            raise SweepError(f"{path}:{number}: short row {row}")
        match = re.fullmatch(r"(\w+) sample (\d+)", row[1])
        if not match or match.group(1) not in CORNERS:
            raise SweepError(f"{path}:{number}: {row[0]} at '{row[1]}', not at a corner's sample")
        try:
            value = float(row[2])
        except ValueError:
            raise SweepError(f"{path}:{number}: {row[0]} = '{row[2]}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: {row[0]} = {row[2]}")
        sample = found.setdefault(match.group(1), {}).setdefault(int(match.group(2)), {})
        if figure in sample:
            raise SweepError(f"{path}:{number}: {figure} of {row[1]} twice")
        sample[figure] = value
    if not found:
        raise SweepError(f"{path}: no montecarlo rows at any corner's samples")

    result = {}
    for corner, samples in found.items():
        if len(samples) < MINIMUM_SAMPLES:
            raise SweepError(f"{path}: {len(samples)} Monte Carlo samples at {corner}, at least "
                             f"{MINIMUM_SAMPLES} needed")
        for index, sample in sorted(samples.items()):
            missing = [name for name in MONTECARLO_FIGURES if name not in sample]
            if missing:
                raise SweepError(f"{path}: {corner} sample {index} has no " + ", ".join(missing))
            codes = [sample[name] for name in ("code_cal", "code_best")]
            if any(code != round(code) or not 0 <= code < 2 ** BITS for code in codes):
                raise SweepError(f"{path}: {corner} sample {index} has a code that is not one of 0 to 31")
            if sample["code_offset_lsb"] != sample["code_cal"] - sample["code_best"]:
                raise SweepError(f"{path}: {corner} sample {index}: code_offset_lsb is not code_cal - code_best")
        result[corner] = [samples[index] for index in sorted(samples)]
    return result


def read_montecarlo_folders(folders):
    """read_montecarlo over several folders, as make montecarlo writes one a corner; a corner in two
    folders raises."""
    samples = {}
    for folder in folders:
        for corner, items in read_montecarlo(folder).items():
            if corner in samples:
                raise SweepError(f"{folder}: Monte Carlo samples at {corner} in two folders")
            samples[corner] = items
    return samples


@dataclass(frozen=True)
class CodeError:
    count: int
    mean: float
    sigma: float
    low: int
    high: int
    within_one: float     # share of channels within 1 LSB of their best code, percent
    inside: float         # share with both edges inside the tolerance after the search, percent


def code_error(errors, after):
    """Spread of search code less best code, with after the (low, high) edges after the search."""
    errors = np.asarray(errors, dtype=float)
    inside = [edge is not None and within(*edge) for edge in after]
    return CodeError(len(errors), float(np.mean(errors)), float(np.std(errors, ddof=1)), int(errors.min()),
                     int(errors.max()), 100 * float(np.mean(np.abs(errors) <= 1)), 100 * float(np.mean(inside)))


def montecarlo_code_error(samples):
    return code_error([sample["code_cal"] - sample["code_best"] for sample in samples],
                      [(sample["low_edge_hz"], sample["high_edge_hz"]) for sample in samples])


# ---------------------------------------------------------------------------------------------
# the sweep


def sweep_corner(blocks, count, seed):
    nominal = nominal_channel(blocks)
    channels = draw(blocks, count, seed)
    codes = [calibrate(blocks, channel) for channel in channels]
    before = [edges(blocks, channel, NOMINAL_CODE) for channel in channels]
    after = [edges(blocks, channel, code) for channel, code in zip(channels, codes)]
    best = [best_code(blocks, channel, code, {code: edge})
            for channel, code, edge in zip(channels, codes, after)]
    nominal_code = calibrate(blocks, nominal)
    nominal_centre = centre(blocks, nominal, nominal_code)
    return {
        "nominal_centre": nominal_centre,
        "centring_cr": centring_cr(blocks, nominal, nominal_centre + 0.5),
        "nominal_code": nominal_code,
        "nominal_after": edges(blocks, nominal, nominal_code),
        "nominal_best": best_code(blocks, nominal, nominal_code),
        "nominal_edges": edges(blocks, nominal, NOMINAL_CODE),
        "nominal_ramp_mv": float(ramp(blocks, nominal, NOMINAL_CODE)) * 1e3,
        "nominal_crossing": crossing(blocks, nominal),
        "codes": codes,
        "code_error": code_error(np.array(codes) - np.array(best), after),
        "code_spread": code_spread(blocks, count, seed),
        "before": before,
        "before_summary": summary(before),
        "after_summary": summary(after),
    }


def run_minutes(spec):
    """Span of the file times in a run folder, which is how long its sample runs took."""
    times = [path.stat().st_mtime for path in Path(spec).rglob("*") if path.is_file()]
    return (max(times) - min(times)) / 60 if times else float("nan")


def pair(edges):
    return "not read" if edges is None else f"{edges[0]:.3f} / {edges[1]:.3f} Hz"


def format_stats(values):
    return " | ".join(f"{value:.3f}" for value in values)


def report(results, blocks, reference, command, minutes, seed, count, montecarlo=None):
    lines = ["<!-- Generated by model/sweep.py (make sweep). Edit the script, not this file. -->",
             "# Model sweeps", ""]
    lines += [
        f"These figures come from `{command}`, which runs the behavioural model (model/hubal.py and "
        f"model/sweep.py). Each corner draws {count} channels with seed {seed} (corner n takes seed "
        f"{seed} + n), and every channel is judged before the search, at code {NOMINAL_CODE}, and after "
        f"it, at the code its own search found. A channel is inside when both edges lie within "
        f"{TOLERANCE:.0%} of {TARGETS[0]:g} and {TARGETS[1]:g} Hz, and a channel whose edges can't be "
        "read counts as outside. Every transistor figure here (block benches, replica bench and reference "
        "runs) comes from signoff/hubal.toml's netlists, with the OTA and the DAC extracted from their layout "
        "and the other cells on their schematics.", "",
        "Each block's spread comes from its own bench on mismatch samples (`tools/sweep.toml`), and its "
        "nominal value from the same bench on nominal models at that corner. An OTA's own gm is its "
        "gm10_ns over the tail that the ota bench reads at the pbias diode, so the bias chain's part is "
        "left out of it and drawn once per channel from the bias bench's tail. The DAC's shape comes from "
        "the dac bench as Itune(0)/Itune(12) and Itune(31)/Itune(12), and the divide-down mirror's ratio "
        "at codes 0 and 31 against code 12 from the bias bench, each drawn per channel.", "",
        "The replica follows the ramp equation in the docstring of model/sweep.py. Each replica OTA "
        "carries its own currents at the ladder's step, drawn together from the ota bench's samples of "
        "step_pos_pa, step_neg_pa and iout_zero (each scaled to the mean tail), so a foot that clips early "
        "and an offset that is not cancelled by the flip both show. The rest of the ramp node is the "
        "replica's wire load on r, every replica OTA's cout_ff, the comparator's cin_ff and the switches "
        "bench's junctions on r. The OTAs' output conductance and the current that the switches and the "
        "comparator draw from r (the switches bench's leak_r_up_pa, leak_r_mid_pa and leak_r_low_pa, the "
        "comparator bench's ileak_far_pa, ileak_high_pa and ileak_low_pa, each at its own voltage of r) "
        "are integrated over both halves. The comparator's trip error is the comparator bench's delay_mv "
        "(its offset and delay at the ramp's slope, so a late comparator raises the threshold), drawn with "
        "the mean and sigma of its samples. The comparator has no nominal run, "
        "so its figures are the means of its samples, and the nominal trip error carries the uncertainty "
        "given in the table below. Filter capacitors and the OTAs' lag, input admittance and noise stay "
        "nominal, and the filter OTAs' offsets are left out because they do not move the edges.",
        ""]
    sampled = [corner for corner in CORNERS if blocks[corner].replica_ramp is not None]
    if sampled:
        lines += ["At " + ", ".join(sampled) + " the replica's spread comes instead from the replica bench's own "
                  "mismatch samples (the replica's OTAs, switches and sink lines drawn together, in one trial at code "
                  f"{NOMINAL_CODE}): each channel's ramp is scaled by one factor drawn from their ramp over their "
                  "tail against the nominal run's, and its replica OTAs keep the nominal step currents, as the "
                  "bench's samples already hold their mismatch. The ota bench's static step currents leave out the "
                  "settling of the OTAs' mirror after the swap, which the replica bench holds, and the ota bench's "
                  "weakest samples can fail its operating-point check.", ""]
    lines += ["## Block spread", "",
        "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

    def row(name, cell):
        lines.append(f"| {name} | " + " | ".join(cell(blocks[corner]) for corner in CORNERS) + " |")

    def step(index):
        return lambda b: f"{b.step[index] * 1e12:.3f} pA, sigma {math.sqrt(b.step_cov[index][index]) * 1e12:.3f}"

    row("OTA own gm, sigma", lambda b: f"{100 * b.ota_gm:.2f}%")
    row("OTA output conductance", lambda b: f"{b.ota_go.nominal * 1e12:.3f} pS, sigma {b.ota_go.sigma * 1e12:.3f}")
    row("OTA step, ota bench", lambda b: f"{b.step_dv * 1e3:.3f} mV")
    row("OTA current at +step (S+)", step(0))
    row("OTA current at -step (S-)", step(1))
    row("OTA current at zero input (Z)", step(2))
    row("replica ramp over its tail against nominal, replica bench samples",
        lambda b: "not sampled, from the OTA steps" if b.replica_ramp is None
        else f"{b.replica_ramp.nominal:.4f}, sigma {b.replica_ramp.sigma:.4f} ({b.replica_ramp.count})")
    def correlation(b):
        product = b.step_cov[0][0] * b.step_cov[1][1]
        return f"{b.step_cov[0][1] / math.sqrt(product):+.2f}" if product > 0 else "none"

    row("correlation of S+ and S-", correlation)
    row("bias chain tail, sigma", lambda b: f"{100 * b.chain:.2f}%")
    row("Itune(0) / Itune(12)", lambda b: f"{b.dac_low.nominal:.4f}, sigma {b.dac_low.sigma:.4f}")
    row("Itune(31) / Itune(12)", lambda b: f"{b.dac_high.nominal:.4f}, sigma {b.dac_high.sigma:.4f}")
    row("divide ratio, code 0 / code 12", lambda b: f"{b.divide_low.nominal:.4f}, sigma {b.divide_low.sigma:.4f}")
    row("divide ratio, code 31 / code 12", lambda b: f"{b.divide_high.nominal:.4f}, sigma {b.divide_high.sigma:.4f}")
    row("ladder step dV", lambda b: f"{b.dv.nominal * 1e3:.3f} mV, sigma {b.dv.sigma * 1e3:.3f}")
    row("ladder threshold Vth", lambda b: f"{b.vth.nominal * 1e3:.2f} mV, sigma {b.vth.sigma * 1e3:.3f}")
    row("comparator static offset", lambda b: f"{b.comparator_offset.nominal * 1e3:.3f} mV, "
        f"sigma {b.comparator_offset.sigma * 1e3:.3f}")
    row("comparator trip error", lambda b: f"{b.trip.nominal * 1e3:.3f} mV, sigma {b.trip.sigma * 1e3:.3f}")
    row("uncertainty of the mean trip error", lambda b: f"{b.trip.sigma / math.sqrt(b.trip.count) * 1e3:.2f} mV")
    row("CR", lambda b: f"{b.cr.nominal * 1e12:.3f} pF, sigma {100 * b.cr.sigma / b.cr.nominal:.3f}%")
    row("replica OTAs on r", lambda b: f"{b.replicas}")
    for part in next(iter(blocks.values())).cp:
        row(f"ramp node, {part}", lambda b, part=part: f"{b.cp[part] * 1e15:.1f} fF")
    row("ramp node, all but CR", lambda b: f"{b.cp_total * 1e15:.1f} fF")
    for index, volts in enumerate(next(iter(blocks.values())).leak_switches.volts):
        row(f"switches draw from r at t0 {volts * 1e3:+.0f} mV",
            lambda b, index=index: f"{b.leak_switches.amps[index] * 1e12:+.3f} pA")
    for index, volts in enumerate(next(iter(blocks.values())).leak_comparator.volts):
        row(f"comparator draws from r at t0 {volts * 1e3:+.0f} mV",
            lambda b, index=index: f"{b.leak_comparator.amps[index] * 1e12:+.3f} pA")
    row("samples (OTA / bias / DAC / ladder / comparator)", lambda b: f"{b.ota_go.count} / {b.divide_low.count} / "
        f"{b.dac_low.count} / {b.dv.count} / {b.trip.count}")
    failed = [f"the {bench} bench's sample {number} at {corner} ({reason})"
              for corner in CORNERS for bench, runs in sorted(blocks[corner].left_out.items())
              for number, reason in sorted(runs.items())]
    if failed:
        lines += ["", "Signoff gives no value of a row when one of its sample runs fails, so those benches' samples "
                  "are read from their run logs, and a run that failed is left out of the spread: "
                  + "; ".join(failed) + ". A left-out sample is a missed one, not a good one: the spread "
                  "above leaves it out."]

    lines += ["", "## Where the nominal channel lands", "",
              "The nominal channel has every block at its nominal bench figures. Its search and best code "
              "are set against the transistor calibration bench's at the same corner, from the reference "
              f"run ({reference['calibration_source']}). The crossing is the code, as a real number, at which "
              "the model's ramp meets the threshold, and the search truncates it.", "",
              "| Corner | Ramp at code 12 | Threshold | Crossing | Model centre | Model search | Model best "
              "| Edges at code 12 | Edges after the search | Calibration bench search | Calibration bench best "
              "| Search difference | CR for a crossing at the centre + 1/2 |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        result, (code_cal, code_best) = results[corner], reference["codes"][corner]
        threshold = (blocks[corner].vth.nominal + blocks[corner].trip.nominal) * 1e3
        lines.append(f"| {corner} | {result['nominal_ramp_mv']:.1f} mV | {threshold:.1f} mV | "
                     f"{result['nominal_crossing']:.2f} | {result['nominal_centre']:.2f} | "
                     f"{result['nominal_code']} | {result['nominal_best']} | "
                     f"{pair(result['nominal_edges'])} | {pair(result['nominal_after'])} | "
                     f"{code_cal} | {'not read' if code_best is None else code_best} | "
                     f"{result['nominal_code'] - code_cal:+d} LSB | "
                     f"{result['centring_cr'] * blocks[CORNERS[0]].cr.nominal / blocks[corner].cr.nominal * 1e12:.3f} pF |")
    lines += ["", "The model centre is the code, as a real number, at which the model's two edges are equally and "
              "oppositely off their targets, and a truncating search ends on the best code when its crossing lies "
              "half an LSB above it. The last column is the ramp's equation solved for the CR that puts it there, "
              f"as drawn (at {CORNERS[0]}'s capacitor corner), beside the drawn "
              f"{blocks[CORNERS[0]].cr.nominal * 1e12:.3f} pF."]
    unread = [corner for corner in CORNERS if reference["codes"][corner][1] is None]
    if unread:
        lines += ["", "The reference run stopped during its edge runs at " + ", ".join(unread) + ", so its "
                  "search code there is read from the search's own log and its best code is not known."]
    misses = [corner for corner in CORNERS if abs(results[corner]["nominal_code"] - reference["codes"][corner][0]) > 1]
    if misses:
        lines += ["", "The model's nominal search misses the calibration bench's by more than 1 LSB at "
                  + ", ".join(misses) + "."]
    else:
        lines += ["", "The model's nominal search lies within 1 LSB of the calibration bench's at every corner."]

    if "replica" in reference:
        item = reference["replica"]
        lines += ["", "The replica bench (benches/replica.sp) runs one trial of the transistor replica, ladder, "
                  "comparator, bias and DAC at code 12, with the switches driven through kit buffers, and reads "
                  f"r against t0 at the end of each half ({item['folder']}). The model's ramp is set against it "
                  "at the same code:", "",
                  "| Corner | Tail, model | Tail, transistors | First half, model | First half, transistors "
                  "| After the flip, model | After the flip, transistors | Ramp, model | Ramp, transistors "
                  "| Ramp difference |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            model, bench = item["model"][corner], item["bench"][corner]
            per_code = model["ramp_mv"] / (40 + NOMINAL_CODE)
            lines.append(f"| {corner} | {model['tail_pa']:.2f} pA | {bench['tail_pa']:.2f} pA | "
                         f"{model['first_half_mv']:.2f} mV | {bench['first_half_mv']:.2f} mV | "
                         f"{model['flip_mv']:.2f} mV | {bench['flip_mv']:.2f} mV | {model['ramp_mv']:.2f} mV | "
                         f"{bench['ramp_mv']:.2f} mV | {(model['ramp_mv'] - bench['ramp_mv']) / per_code:+.2f} LSB |")
        close = [corner for corner in misses
                 if abs(item["model"][corner]["ramp_mv"] - item["bench"][corner]["ramp_mv"])
                 < item["model"][corner]["ramp_mv"] / (40 + NOMINAL_CODE)]
        if close:
            lines += ["", "At " + ", ".join(close) + " the model's ramp lies within 1 LSB of the transistor replica's, "
                      "so the miss against the calibration bench lies between the replica on its own and the whole "
                      "IP in the calibration bench (its tail during the search, the filter on the shared bias lines "
                      "and the comparator after earlier trials), which no block bench reads."]
        lines += ["", "An LSB of ramp is the ramp at code 12 over 52, as Itune is (40 + code) units. The two "
                  "tails are read differently (the model's as a twentieth of the pbias diode's current, the "
                  "transistors' as a copy of an OTA tail on pbias, as in the calibration bench), so they need not "
                  "agree exactly. The transistors' after-the-flip figure is read 20 us into the second half."]
    else:
        lines += ["", "No replica bench run was given (`--replica`), so the model's ramp is not checked "
                  "against a transistor trial."]

    lines += ["", "The model still leaves out charge injection at the end of the reset and the flip (the "
              "switches bench reads about 10 uV of it on 0.2 pF), the leakage of CR's plates during the four "
              "clocks of the flip, the change of the comparator's input capacitance along the ramp beyond its "
              "two points, and the move of pref between the search and use that the calibration bench reads "
              "as its tail shift. A difference in the last column is what these add up to, together with the "
              "uncertainty of the mean trip error.", "",
              "Every tail, in the filter and in the replica, sits at the IP's own tail at code 12, which the "
              "model bench reads at the IP's pbias diode (filter_tail_pa against the ota bench's ota_tail_pa), "
              "scaled by the chain, the DAC and the divider. The model bench also reads the model's centre at "
              "that tail against the transistor filter at code 12 (centre_error_pct):", "",
              "| Corner | IP tail against the ota bench's | Model centre against the transistors |",
              "|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {100 * (reference['tail'][corner] - 1):+.2f}% | "
                     f"{reference['model'][corner]:+.2f}% |")
    for corner in CORNERS:
        code_cal, code_best = reference["codes"][corner]
        if code_best is not None and abs(code_cal - code_best) > 1:
            lines += ["", f"At {corner} the calibration bench's search ends {code_cal - code_best:+d} LSB from "
                      "its own best code, which the model does not reproduce, so its best code is the fairer "
                      "comparison there."]

    lines += ["", "## Yield", "",
              "| Corner | Before the search | After the search | Edges not read | Codes after the search |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        result = results[corner]
        before, after = result["before_summary"], result["after_summary"]
        codes = np.array(result["codes"])
        lines.append(f"| {corner} | {before.yield_pct:.1f}% | {after.yield_pct:.1f}% | "
                     f"{before.failed} / {after.failed} | {codes.min()} to {codes.max()}, mean {codes.mean():.2f} |")
    short = [corner for corner in CORNERS if results[corner]["after_summary"].yield_pct < YIELD_TARGET]
    lines += ["", f"The product needs at least {YIELD_TARGET}% of channels inside after the search at every "
              "corner. " + (f"The model falls short of it at {', '.join(short)}." if short
                            else "The model meets it at every corner.")]

    worse = [corner for corner in CORNERS
             if results[corner]["after_summary"].passed < results[corner]["before_summary"].passed]
    if worse:
        offsets = ", ".join(f"{results[corner]['nominal_code'] - results[corner]['nominal_best']:+d} LSB at {corner}"
                            for corner in worse)
        errors = {source: max(results[corner]["code_spread"][source] for corner in worse)
                  for source in SEARCH_SOURCES if source != "bias chain and DAC"}
        first, second = sorted(errors, key=errors.get, reverse=True)[:2]
        lines += ["", f"The search lowers the yield at {', '.join(worse)}. The nominal channel's search lands "
                  f"away from the model's own best code ({offsets}), and the search's own spread is set "
                  f"mostly by the {first} and the {second} (What spreads the search, below)."]

    lines += ["", "## Code error", "",
              "The code error is a channel's search code less its own best code, the code whose larger edge "
              "error is smallest. The model's figures are over its channels, and the transistor figures over "
              "the calibration bench's Monte Carlo samples, each sample's search against its own best code.", ""]
    if montecarlo is None:
        lines += ["No Monte Carlo folder of the calibration bench was given (`--montecarlo`), so only the "
                  "model's spread is shown.", ""]
    else:
        lines += [f"The Monte Carlo samples come from {montecarlo['folder']}. The interval is the 95% range "
                  "of the population's sigma for the bench's sample count.", ""]
    lines += ["| Corner | Source | Channels | Mean | Sigma | Interval of the sigma | Min to max | Within 1 LSB "
              "| Inside after the search |", "|---|---|---|---|---|---|---|---|---|"]
    verdicts = []
    for corner in CORNERS:
        rows = [("model", results[corner]["code_error"], None)]
        if montecarlo is not None and corner in montecarlo["errors"]:
            bench = montecarlo["errors"][corner]
            try:
                interval = sigma_interval(bench.sigma, bench.count)
            except SweepError:
                interval = None   # too few samples for the table or the approximation
            rows.append(("transistors", bench, interval))
            if interval is not None:
                model = results[corner]["code_error"].sigma
                verdicts.append(f"{corner}: the model's {model:.2f} LSB is "
                                + ("inside" if interval[0] <= model <= interval[1] else "outside")
                                + f" the transistors' interval of {interval[0]:.2f} to {interval[1]:.2f} LSB")
        for source, item, interval in rows:
            span = "" if interval is None else f"{interval[0]:.2f} to {interval[1]:.2f}"
            lines.append(f"| {corner} | {source} | {item.count} | {item.mean:+.2f} | {item.sigma:.2f} | {span} | "
                         f"{item.low:+d} to {item.high:+d} | {item.within_one:.1f}% | {item.inside:.1f}% |")
    if verdicts:
        lines += ["", "The code error's sigma: " + "; ".join(verdicts) + "."]
    if montecarlo is not None:
        missing = [corner for corner in CORNERS if corner not in montecarlo["errors"]]
        if missing:
            lines += ["", "The Monte Carlo folder holds no samples at " + ", ".join(missing) + "."]

    lines += ["", "## What spreads the search", "",
              "Each column is the sigma, in LSB, of the code at which a channel's ramp meets its threshold, "
              "over the same channels with only that block's mismatch drawn. The bias chain and DAC move the "
              "code as the search should, to make up for a tail that is off, and every other row is an error "
              "of the search.", "",
              "| Source | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for source in [*SEARCH_SOURCES, "all together"]:
        lines.append(f"| {source} | " + " | ".join(f"{results[corner]['code_spread'][source]:.2f}"
                                                   for corner in CORNERS) + " |")

    lines += ["", "## Edge spread", "",
              "| Corner | State | Edge | Mean (Hz) | Sigma | Min | Max |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for state in ("before", "after"):
            result = results[corner][f"{state}_summary"]
            lines.append(f"| {corner} | {state} | low | {format_stats(result.low)} |")
            lines.append(f"| {corner} | {state} | high | {format_stats(result.high)} |")

    check = reference["mismatch"]
    lines += ["", "## Spread before the search against the mismatch bench", "",
              f"The mismatch bench's {check['count']} samples at typical ({reference['mismatch_source']}) are set "
              f"against the model's {count} channels at code {NOMINAL_CODE}, each as its error from the nominal "
              "edges. The interval is the 95% range of the bench's sigma for its sample count.", "",
              "| Edge | Mismatch bench, min to max | Bench sigma | Interval | Model, min to max | Model sigma "
              "| Agree |",
              "|---|---|---|---|---|---|---|"]
    for edge in ("low", "high"):
        item = check[edge]
        lines.append(f"| {edge} | {item['bench_min']:+.2f} to {item['bench_max']:+.2f}% | {item['bench_sigma']:.2f}% | "
                     f"{item['interval'][0]:.2f} to {item['interval'][1]:.2f}% | {item['model_min']:+.2f} to "
                     f"{item['model_max']:+.2f}% | {item['model_sigma']:.2f}% | {'yes' if item['agree'] else 'no'} |")
    lines += ["", "## Run time", "",
              "| Step | Minutes |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| sample benches, {corner} (file times of its run folder) | {minutes[corner]:.1f} |")
    lines.append(f"| model/sweep.py | {minutes['model']:.1f} |")
    return "\n".join(lines) + "\n"


def mismatch_check(before, nominal_edges, reference_samples):
    """The model's edge errors at code 12 against the mismatch bench's, per edge."""
    good = [edge for edge in before if edge is not None]
    result = {"count": len(reference_samples[0])}
    for index, edge in enumerate(("low", "high")):
        model = np.array([100 * (pair[index] / nominal_edges[index] - 1) for pair in good])
        bench = np.array(reference_samples[index])
        sigma = float(np.std(bench, ddof=1))
        interval = sigma_interval(sigma, len(bench))
        model_sigma = float(np.std(model, ddof=1))
        result[edge] = {"bench_min": bench.min(), "bench_max": bench.max(), "bench_sigma": sigma,
                        "interval": interval, "model_min": model.min(), "model_max": model.max(),
                        "model_sigma": model_sigma, "agree": interval[0] <= model_sigma <= interval[1]}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", required=True, help="folder of the sample runs, one CORNER/ folder each")
    parser.add_argument("--reference", required=True, nargs="+",
                        help="signoff output folders of runs of signoff/hubal.toml; each figure comes from the "
                             "first that holds its bench")
    parser.add_argument("--montecarlo", nargs="+",
                        help="signoff output folders of Monte Carlo samples of the calibration bench, "
                             "one or more corners each")
    parser.add_argument("--replica", help="signoff output folder of the replica bench (tools/sweep.toml)")
    parser.add_argument("--out", required=True, help="the Markdown report to write")
    parser.add_argument("--channels", type=int, default=CHANNELS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    start = time.monotonic()
    reference = {"codes": {}, "model": {}, "tail": {}}
    for corner in CORNERS:
        reference["codes"][corner], calibration = from_any(args.reference, reference_codes, corner)
        reference["model"][corner], _ = from_any(args.reference, reference_model_error, corner)
        reference["tail"][corner], _ = from_any(args.reference, reference_tail, corner)
    reference["calibration_source"] = calibration
    mismatch, reference["mismatch_source"] = from_any(args.reference, reference_mismatch)
    montecarlo = None
    if args.montecarlo is not None:
        samples = read_montecarlo_folders(args.montecarlo)
        montecarlo = {"folder": ", ".join(args.montecarlo),
                      "errors": {corner: montecarlo_code_error(items) for corner, items in samples.items()}}

    blocks, results, minutes = {}, {}, {}
    for index, corner in enumerate(CORNERS):
        spec = Path(args.samples) / corner / "spec"
        blocks[corner] = load_corner(spec, corner, ip_tail=reference["tail"][corner])
        if args.replica is not None and any((Path(args.replica) / "spec" / "replica").glob(f"{corner}_sample_*")):
            blocks[corner] = with_replica_samples(blocks[corner], *replica_samples(args.replica, corner))
        minutes[corner] = run_minutes(spec)
        results[corner] = sweep_corner(blocks[corner], args.channels, args.seed + index)
        for state in ("before", "after"):
            result = results[corner][f"{state}_summary"]
            print(f"{corner} {state}: yield {result.yield_pct:.1f}% ({result.passed}/{result.channels}, "
                  f"{result.failed} not read), low {format_stats(result.low)}, high {format_stats(result.high)}")
        code_cal, code_best = reference["codes"][corner]
        print(f"{corner} nominal channel: crossing {results[corner]['nominal_crossing']:.2f}, search "
              f"{results[corner]['nominal_code']}, best {results[corner]['nominal_best']}; calibration bench "
              f"search {code_cal}, best {code_best}")
        error = results[corner]["code_error"]
        print(f"{corner} code error: model mean {error.mean:+.2f} sigma {error.sigma:.2f} "
              f"({error.low:+d} to {error.high:+d})")
        if montecarlo is not None and corner in montecarlo["errors"]:
            bench = montecarlo["errors"][corner]
            print(f"{corner} code error: transistors mean {bench.mean:+.2f} sigma {bench.sigma:.2f} "
                  f"({bench.low:+d} to {bench.high:+d}, {bench.count} samples)")

    if args.replica is not None:
        reference["replica"] = {"folder": args.replica,
                                "bench": {corner: replica_ramp(args.replica, corner) for corner in CORNERS},
                                "model": {corner: model_halves(blocks[corner], nominal_channel(blocks[corner]))
                                          for corner in CORNERS}}
        for corner in CORNERS:
            bench, model = reference["replica"]["bench"][corner], reference["replica"]["model"][corner]
            print(f"{corner} ramp at code 12: model {model['ramp_mv']:.2f} mV, replica bench {bench['ramp_mv']:.2f} mV")

    typical = results["typical"]
    if typical["nominal_edges"] is None:
        raise SweepError("the nominal channel's edges can't be read at typical")
    reference["mismatch"] = mismatch_check(typical["before"], typical["nominal_edges"], mismatch)
    for edge in ("low", "high"):
        item = reference["mismatch"][edge]
        print(f"mismatch {edge} edge: bench {item['bench_min']:+.2f} to {item['bench_max']:+.2f}% sigma "
              f"{item['bench_sigma']:.2f}% (interval {item['interval'][0]:.2f} to {item['interval'][1]:.2f}), "
              f"model {item['model_min']:+.2f} to {item['model_max']:+.2f}% sigma {item['model_sigma']:.2f}%, "
              f"{'agree' if item['agree'] else 'disagree'}")

    minutes["model"] = (time.monotonic() - start) / 60
    def make_value(folders):
        return folders[0] if len(folders) == 1 else "'" + " ".join(folders) + "'"

    command = "make sweep SWEEP_REFERENCE=" + make_value(args.reference)
    if args.montecarlo is not None:
        command += " SWEEP_MONTECARLO=" + make_value(args.montecarlo)
    if args.replica is not None:
        command += f" SWEEP_REPLICA={args.replica}"
    Path(args.out).write_text(report(results, blocks, reference, command, minutes, args.seed, args.channels,
                                     montecarlo))
    print(f"model/sweep.py took {minutes['model']:.1f} min; wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, hubal.ModelError, measure.MeasureError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)

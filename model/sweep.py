#!/usr/bin/env python3
"""Long sweeps of the behavioural model: channels with mismatch, before and after the search.

Every block's spread comes from mismatch samples of its own bench (tools/sweep.toml), and its nominal
value from the same bench on nominal models at that corner. A channel is ten filter OTAs with their own
gm and output conductance on one shared bias chain and DAC, and a replica of four OTAs, CR, the ladder
and the comparator for the search.

The search is the SAR of hubal_cal. A trial at code c keeps its bit when the replica's ramp stays
below the threshold:
    ramp(c) = Q1 CR / (CR + Cp)^2 + Q2 / (CR + Cp)
    Q1 = 16 Tclk sum_k I_k(+dV),  Q2 = -16 Tclk sum_k I_k(-dV),  I_k(v) = a_k t(c) I(v - d_k)
    threshold = Vth + trip
where I(v) is the ota bench's Iout-Vin sweep, a_k and d_k the replica OTA's own gm factor and offset,
t(c) the tail at code c against code 12, Cp the rest of the ramp node, and trip the comparator's
trip error at the ramp's slope (the mean of the comparator bench's delay_mv). The first half charges CR and Cp
from V0. During the settle the ramp node is held at V0 and CR is flipped, so Cp loses its share of
the first half.
"""
import argparse
import csv
import math
import re
import sys
import time
from dataclasses import dataclass, replace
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
REPLICA = ("xo1", "xo2", "xo3", "xo4")
TARGETS = (8.0, 12.0)
TOLERANCE = 0.10

# sampled rows of tools/sweep.toml and the bench figure that each one holds
SAMPLED = {
    "ota": ("gm10_ns", "gout_ps", "offset_mv", "tail_pa"),
    "bias": ("tail_pa", "divide0", "divide12", "divide31"),
    "dac": ("i0_na", "i12_na", "i31_na"),
    "ladder": ("dv_mv", "vth_mv"),
    "comparator": ("offset_mv", "delay_mv"),
}
# benches with a nominal run; the comparator's nominal trip error is the mean of its samples
NOMINAL_RUNS = ("ota", "bias", "dac", "ladder")
MINIMUM_SAMPLES = 3


class SweepError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# reading the sample runs


def read_values(path, corner):
    """Nominal value and mismatch samples of every sweep row at one corner, from signoff's values.csv.

    Returns (nominal, samples): nominal maps a bench to its nominal row's value, samples maps
    (bench, figure) to the sample values in sample order. Rows other than ours are skipped; any of
    ours that is garbled, missing or short of samples raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file (run the sample benches first)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise SweepError(f"{path}: not a signoff values table")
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
    samples = {}
    for bench, figures in SAMPLED.items():
        for figure in figures:
            found = numbered.get(f"sweep_{bench}_{figure}", {})
            if len(found) < MINIMUM_SAMPLES:
                raise SweepError(f"{path}: {len(found)} samples of {bench}.{figure} at {corner}, "
                                 f"at least {MINIMUM_SAMPLES} needed")
            if sorted(found) != list(range(1, len(found) + 1)):
                raise SweepError(f"{path}: samples of {bench}.{figure} are not numbered 1 to {len(found)}")
            samples[bench, figure] = [found[index] for index in sorted(found)]
    return nominal, samples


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
    """CR and the wire load on the ramp node r, from hubal_replica's SPICE text."""
    match = re.search(r"^\.subckt\s+hubal_replica\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise SweepError("no hubal_replica subcircuit")
    cr, area, wire = None, None, 0.0
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) < 4 or words[0].startswith("*"):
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
    return cr, area, wire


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
class Blocks:
    """Everything the sweep draws from at one corner, in SI units."""
    filter: hubal.Filter          # nominal, every position the ota bench's OTA
    curve: tuple                  # (vdiff, iout) of the nominal OTA
    ota_gm: float                 # relative sigma of an OTA's own gm
    ota_go: Spread
    ota_offset: Spread
    chain: float                  # relative sigma of the tail from bias and DAC
    dac_low: Spread               # Itune(0) / Itune(12)
    dac_high: Spread              # Itune(31) / Itune(12)
    divide_low: Spread            # divide-down ratio at code 0 over that at code 12
    divide_high: Spread           # the same at code 31
    dv: Spread
    vth: Spread
    trip: Spread
    cr: Spread
    cp: float


def load_corner(spec, corner, kit_models=None):
    """Blocks at one corner from a signoff output folder of tools/sweep.toml (its spec/ folder)."""
    spec = Path(spec)
    nominal, samples = read_values(spec / "values.csv", corner)

    ota_run = run_folder(spec, "ota", corner)
    ota_log = (ota_run / "run.log").read_text()
    ota = hubal.ota_from_log(ota_log)
    deck = (ota_run / "run.sp").read_text()
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s", deck, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SweepError(f"{ota_run}/run.sp selects no capacitor corner")
    kit_models = Path(found.group(1)).parent if kit_models is None else Path(kit_models)
    kit = hubal.kit_capacitors(deck, kit_models)
    caps, otas = hubal.filter_netlist((ROOT / "spice" / "hubal_filter.sp").read_text(), kit)
    hubal.check_wiring(otas)
    cr, area, wire = replica_netlist((ROOT / "spice" / "hubal_replica.sp").read_text(), kit)

    bias = hubal.printed((run_folder(spec, "bias", corner) / "run.log").read_text(),
                         "divide0", "divide12", "divide31")
    divide_low = [low / mid for low, mid in zip(samples["bias", "divide0"], samples["bias", "divide12"])]
    divide_high = [high / mid for high, mid in zip(samples["bias", "divide31"], samples["bias", "divide12"])]
    dac = hubal.printed((run_folder(spec, "dac", corner) / "run.log").read_text(), "i0_na", "i12_na", "i31_na")
    ladder = hubal.printed((run_folder(spec, "ladder", corner) / "run.log").read_text(), "dv_mv", "vth_mv")

    own_gm = [gm / tail for gm, tail in zip(samples["ota", "gm10_ns"], samples["ota", "tail_pa"])]
    dac_low = [low / mid for low, mid in zip(samples["dac", "i0_na"], samples["dac", "i12_na"])]
    dac_high = [high / mid for high, mid in zip(samples["dac", "i31_na"], samples["dac", "i12_na"])]
    offset = np.array(samples["comparator", "offset_mv"]) * 1e-3
    trip = np.array(samples["comparator", "delay_mv"]) * 1e-3
    return Blocks(
        filter=hubal.Filter.uniform(ota, caps),
        curve=read_curve(ota_run / "ota_sweep.txt"),
        ota_gm=relative(own_gm),
        ota_go=spread(ota.go, np.array(samples["ota", "gout_ps"]) * 1e-12),
        ota_offset=spread(ota.offset, np.array(samples["ota", "offset_mv"]) * 1e-3),
        chain=relative(samples["bias", "tail_pa"]),
        dac_low=spread(dac["i0_na"] / dac["i12_na"], dac_low),
        dac_high=spread(dac["i31_na"] / dac["i12_na"], dac_high),
        divide_low=spread(bias["divide0"] / bias["divide12"], divide_low),
        divide_high=spread(bias["divide31"] / bias["divide12"], divide_high),
        dv=spread(ladder["dv_mv"] * 1e-3, np.array(samples["ladder", "dv_mv"]) * 1e-3),
        vth=spread(ladder["vth_mv"] * 1e-3, np.array(samples["ladder", "vth_mv"]) * 1e-3),
        # delay_mv and offset_mv come from two instances, and the static one's spread is the cleaner
        trip=Spread(float(np.mean(trip)), float(np.std(offset, ddof=1)), len(trip)),
        cr=Spread(cr, cr * cap_sigma(kit_models) / math.sqrt(area), 0),
        cp=wire + len(REPLICA) * ota.cout,
    )


# ---------------------------------------------------------------------------------------------
# channels


@dataclass(frozen=True)
class Channel:
    filter_gm: tuple      # own gm factor of each filter OTA, in WIRING order
    filter_go: tuple
    replica_gm: tuple     # own gm factor of each replica OTA
    replica_offset: tuple  # its offset less the nominal one, V
    chain: float          # tail factor of bias and DAC at code 12
    dac_low: float
    dac_high: float
    divide_low: float
    divide_high: float
    dv: float
    vth: float
    trip: float
    cr: float


def nominal_channel(blocks):
    return Channel(filter_gm=(1.0,) * len(hubal.WIRING), filter_go=(blocks.ota_go.nominal,) * len(hubal.WIRING),
                   replica_gm=(1.0,) * len(REPLICA), replica_offset=(0.0,) * len(REPLICA), chain=1.0,
                   dac_low=blocks.dac_low.nominal, dac_high=blocks.dac_high.nominal,
                   divide_low=blocks.divide_low.nominal, divide_high=blocks.divide_high.nominal, dv=blocks.dv.nominal,
                   vth=blocks.vth.nominal, trip=blocks.trip.nominal, cr=blocks.cr.nominal)


def draw(blocks, count, seed):
    """count channels drawn with a fixed seed; the same seed gives the same channels."""
    rng = np.random.default_rng(seed)
    otas = len(hubal.WIRING)

    def normal(item, size=None):
        return rng.normal(item.nominal, item.sigma, size)

    channels = []
    for _ in range(count):
        channels.append(Channel(
            filter_gm=tuple(rng.normal(1.0, blocks.ota_gm, otas)),
            filter_go=tuple(np.maximum(normal(blocks.ota_go, otas), 0.0)),
            replica_gm=tuple(rng.normal(1.0, blocks.ota_gm, len(REPLICA))),
            replica_offset=tuple(rng.normal(0.0, blocks.ota_offset.sigma, len(REPLICA))),
            chain=rng.normal(1.0, blocks.chain),
            dac_low=normal(blocks.dac_low), dac_high=normal(blocks.dac_high),
            divide_low=normal(blocks.divide_low), divide_high=normal(blocks.divide_high),
            dv=normal(blocks.dv), vth=normal(blocks.vth), trip=normal(blocks.trip), cr=normal(blocks.cr)))
    return channels


# mismatch that moves the search, by the Blocks fields that carry it
SEARCH_SOURCES = {
    "replica OTAs' own gm": ("ota_gm",),
    "replica OTAs' offset": ("ota_offset",),
    "ladder dV": ("dv",),
    "ladder Vth": ("vth",),
    "comparator trip error": ("trip",),
    "CR": ("cr",),
    "bias chain and DAC": ("chain", "dac_low", "dac_high", "divide_low", "divide_high"),
}
SPREAD_FIELDS = ("ota_gm", "ota_go", "ota_offset", "chain", "dac_low", "dac_high", "divide_low", "divide_high",
                 "dv", "vth", "trip", "cr")


def isolated(blocks, fields):
    """The same blocks with every spread but those of fields set to zero."""
    changes = {}
    for name in SPREAD_FIELDS:
        if name in fields:
            continue
        item = getattr(blocks, name)
        changes[name] = replace(item, sigma=0.0) if isinstance(item, Spread) else 0.0
    return replace(blocks, **changes)


def crossing(blocks, channel):
    """The code, as a real number, at which the ramp meets the threshold; the search truncates it."""
    codes = np.arange(2 ** BITS)
    ramps = [ramp(blocks, channel, code) for code in codes]
    return float(np.interp(channel.vth + channel.trip, ramps, codes, left=-0.5, right=2 ** BITS - 0.5))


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
    """Tail current at code against the ota bench's at code 12: the chain, the DAC's Itune(code) and
    the divide-down mirror's ratio at that current."""
    codes = (0, NOMINAL_CODE, 2 ** BITS - 1)
    itune = np.interp(code, codes, (channel.dac_low, 1.0, channel.dac_high))
    divide = np.interp(code, codes, (channel.divide_low, 1.0, channel.divide_high))
    return channel.chain * float(itune) * float(divide)


def ramp(blocks, channel, code):
    """Replica ramp in volts at the end of a trial at code."""
    vdiff, iout = blocks.curve
    scale = tail(blocks, channel, code)
    half = HALF_RAMP_CLOCKS / CLOCK_HZ
    first = sum(gm * scale * np.interp(channel.dv - offset, vdiff, iout)
                for gm, offset in zip(channel.replica_gm, channel.replica_offset))
    second = -sum(gm * scale * np.interp(-channel.dv - offset, vdiff, iout)
                  for gm, offset in zip(channel.replica_gm, channel.replica_offset))
    total = channel.cr + blocks.cp
    return first * half * channel.cr / total ** 2 + second * half / total


def search(ramp_at, threshold, bits=BITS):
    """hubal_cal's SAR, MSB first: a trial keeps its bit when the ramp stays below the threshold."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if ramp_at(trial) < threshold:
            code = trial
    return code


def calibrate(blocks, channel):
    return search(lambda code: ramp(blocks, channel, code), channel.vth + channel.trip)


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


def best_code(blocks, channel):
    found = {code: edges(blocks, channel, code) for code in range(2 ** BITS)}
    return measure.best_code({code: edge for code, edge in found.items() if edge is not None})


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
    """code_cal and code_best that the calibration bench printed at a corner."""
    path = Path(spec) / "calibration" / corner / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no calibration run at {corner}")
    found = hubal.printed(path.read_text(), "code_cal", "code_best")
    return int(found["code_cal"]), int(found["code_best"])


def reference_model_error(spec, corner):
    """The model bench's centre error at the ota bench's own tail, in percent."""
    path = Path(spec) / "model" / corner / "command.log"
    if not path.is_file():
        raise SweepError(f"{path}: no model bench run at {corner}")
    return hubal.printed(path.read_text(), "centre_bench_bias_error_pct")["centre_bench_bias_error_pct"]


def sigma_interval(sigma, count):
    """95% interval of a normal population's sigma from count samples (chi-square, 19 or 20 degrees)."""
    quantiles = {19: (8.907, 32.852), 20: (9.591, 34.170)}
    if count - 1 not in quantiles:
        raise SweepError(f"no chi-square quantiles for {count} samples")
    low, high = quantiles[count - 1]
    return sigma * math.sqrt((count - 1) / high), sigma * math.sqrt((count - 1) / low)


# ---------------------------------------------------------------------------------------------
# the sweep


def sweep_corner(blocks, count, seed):
    nominal = nominal_channel(blocks)
    channels = draw(blocks, count, seed)
    codes = [calibrate(blocks, channel) for channel in channels]
    before = [edges(blocks, channel, NOMINAL_CODE) for channel in channels]
    after = [edges(blocks, channel, code) for channel, code in zip(channels, codes)]
    nominal_code = calibrate(blocks, nominal)
    return {
        "nominal_code": nominal_code,
        "nominal_after": edges(blocks, nominal, nominal_code),
        "nominal_best": best_code(blocks, nominal),
        "nominal_edges": edges(blocks, nominal, NOMINAL_CODE),
        "nominal_ramp_mv": ramp(blocks, nominal, NOMINAL_CODE) * 1e3,
        "codes": codes,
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


def report(results, blocks, reference, command, minutes, seed, count):
    lines = ["<!-- Generated by model/sweep.py (make sweep). Edit the script, not this file. -->",
             "# Model sweeps", ""]
    lines += [
        f"These figures come from `{command}`. Each corner draws {count} channels with seed {seed} "
        f"(corner n takes seed {seed} + n), and every channel is judged before the search, at code "
        f"{NOMINAL_CODE}, and after it, at the code its own search found. A channel is inside when both "
        f"edges lie within {TOLERANCE:.0%} of {TARGETS[0]:g} and {TARGETS[1]:g} Hz, and a channel "
        "whose edges can't be read counts as outside.", "",
        "Each block's spread comes from its own bench on mismatch samples (`tools/sweep.toml`), and its "
        "nominal value from the same bench on nominal models at that corner. An OTA's own gm is its "
        "gm10_ns over the tail that the ota bench reads at the pbias diode, so the bias chain's part is "
        "left out of it and drawn once per channel from the bias bench's tail. The DAC's shape comes from "
        "the dac bench as Itune(0)/Itune(12) and Itune(31)/Itune(12), and the divide-down mirror's ratio "
        "at codes 0 and 31 against code 12 from the bias bench, each drawn per channel. The replica's OTAs "
        "follow the ota bench's Iout-Vin curve at their own gm and offset, CR takes the kit's cap_cmim "
        "mismatch figure, and the rest of the ramp node is the "
        "replica's wire load and four OTA output capacitances. The comparator's trip error is the "
        "comparator bench's delay_mv (its offset and delay at the ramp's slope, so a late comparator "
        "raises the threshold) averaged over its samples, spread by the sigma of its static offset_mv. "
        "The comparator has no nominal run, so the nominal channel's trip error is the mean of the "
        "samples and carries its uncertainty (the sigma over the square root of the sample count, in "
        "the table below). Filter "
        "capacitors and the OTAs' lag, input admittance and noise stay nominal, and the filter OTAs' "
        "offsets are left out because they do not move the edges.",
        "", "## Block spread", "",
        "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

    def row(name, cell):
        lines.append(f"| {name} | " + " | ".join(cell(blocks[corner]) for corner in CORNERS) + " |")

    row("OTA own gm, sigma", lambda b: f"{100 * b.ota_gm:.2f}%")
    row("OTA output conductance", lambda b: f"{b.ota_go.nominal * 1e12:.3f} pS, sigma {b.ota_go.sigma * 1e12:.3f}")
    row("OTA offset", lambda b: f"{b.ota_offset.nominal * 1e3:.3f} mV, sigma {b.ota_offset.sigma * 1e3:.3f}")
    row("bias chain tail, sigma", lambda b: f"{100 * b.chain:.2f}%")
    row("Itune(0) / Itune(12)", lambda b: f"{b.dac_low.nominal:.4f}, sigma {b.dac_low.sigma:.4f}")
    row("Itune(31) / Itune(12)", lambda b: f"{b.dac_high.nominal:.4f}, sigma {b.dac_high.sigma:.4f}")
    row("divide ratio, code 0 / code 12", lambda b: f"{b.divide_low.nominal:.4f}, sigma {b.divide_low.sigma:.4f}")
    row("divide ratio, code 31 / code 12", lambda b: f"{b.divide_high.nominal:.4f}, sigma {b.divide_high.sigma:.4f}")
    row("ladder step dV", lambda b: f"{b.dv.nominal * 1e3:.3f} mV, sigma {b.dv.sigma * 1e3:.3f}")
    row("ladder threshold Vth", lambda b: f"{b.vth.nominal * 1e3:.2f} mV, sigma {b.vth.sigma * 1e3:.3f}")
    row("comparator trip error", lambda b: f"{b.trip.nominal * 1e3:.3f} mV, sigma {b.trip.sigma * 1e3:.3f}")
    row("uncertainty of the mean trip error", lambda b: f"{b.trip.sigma / math.sqrt(b.trip.count) * 1e3:.2f} mV")
    row("CR", lambda b: f"{b.cr.nominal * 1e12:.3f} pF, sigma {100 * b.cr.sigma / b.cr.nominal:.3f}%")
    row("rest of the ramp node", lambda b: f"{b.cp * 1e15:.1f} fF")
    row("samples (OTA, bias, DAC, ladder / comparator)",
        lambda b: f"{b.dv.count} / {b.trip.count}")

    lines += ["", "## Where the nominal channel lands", "",
              "The nominal channel has every block at its nominal bench figures. Its search and best code "
              "are set against the calibration bench's at the same corner, from the reference run.", "",
              "| Corner | Ramp at code 12 | Threshold | Model search | Model best | Edges at code 12 "
              "| Edges after the search | Calibration bench search | Calibration bench best | Search difference |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        result, (code_cal, code_best) = results[corner], reference["codes"][corner]
        threshold = (blocks[corner].vth.nominal + blocks[corner].trip.nominal) * 1e3
        lines.append(f"| {corner} | {result['nominal_ramp_mv']:.1f} mV | {threshold:.1f} mV | "
                     f"{result['nominal_code']} | {result['nominal_best']} | {pair(result['nominal_edges'])} | "
                     f"{pair(result['nominal_after'])} | "
                     f"{code_cal} | {code_best} | {result['nominal_code'] - code_cal:+d} LSB |")

    lines += ["", "The model leaves out what no block bench measures: the comparator's input capacitance and "
              "the switches' junctions on the ramp node, charge injection at the end of the reset and the "
              "flip, and the move of pref between the search and use that the calibration bench reads as "
              "its tail shift. A difference in the last column is what these add up to, together with the "
              "uncertainty of the mean trip error.", "",
              "The filter's tails sit at the ota bench's tail at every code, scaled by the chain, the DAC and "
              "the divider. In the IP pref also feeds the powered-down comparator, so the filter's tail is "
              "not quite the ota bench's. The model bench reads the model's centre at the ota bench's tail "
              "against the transistor filter at code 12 (centre_bench_bias_error_pct):", "",
              "| Corner | Model centre at the ota bench's tail against the transistors |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {reference['model'][corner]:+.2f}% |")
    for corner in CORNERS:
        code_cal, code_best = reference["codes"][corner]
        if abs(code_cal - code_best) > 1:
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
              f"The mismatch bench's {check['count']} samples at typical are set against the model's "
              f"{count} channels at code {NOMINAL_CODE}, each as its error from the nominal edges. The "
              "interval is the 95% range of the bench's sigma for its sample count.", "",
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
    parser.add_argument("--reference", required=True, help="signoff output folder of a run of signoff/hubal.toml")
    parser.add_argument("--out", required=True, help="the Markdown report to write")
    parser.add_argument("--channels", type=int, default=CHANNELS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    start = time.monotonic()
    reference_spec = Path(args.reference) / "spec"
    reference = {"codes": {corner: reference_codes(reference_spec, corner) for corner in CORNERS},
                 "model": {corner: reference_model_error(reference_spec, corner) for corner in CORNERS}}
    mismatch = reference_mismatch(reference_spec)

    blocks, results, minutes = {}, {}, {}
    for index, corner in enumerate(CORNERS):
        spec = Path(args.samples) / corner / "spec"
        blocks[corner] = load_corner(spec, corner)
        minutes[corner] = run_minutes(spec)
        results[corner] = sweep_corner(blocks[corner], args.channels, args.seed + index)
        for state in ("before", "after"):
            result = results[corner][f"{state}_summary"]
            print(f"{corner} {state}: yield {result.yield_pct:.1f}% ({result.passed}/{result.channels}, "
                  f"{result.failed} not read), low {format_stats(result.low)}, high {format_stats(result.high)}")
        code_cal, code_best = reference["codes"][corner]
        print(f"{corner} nominal channel: search {results[corner]['nominal_code']}, best "
              f"{results[corner]['nominal_best']}; calibration bench search {code_cal}, best {code_best}")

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
    command = f"make sweep SWEEP_REFERENCE={args.reference}"
    Path(args.out).write_text(report(results, blocks, reference, command, minutes, args.seed, args.channels))
    print(f"model/sweep.py took {minutes['model']:.1f} min; wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, hubal.ModelError, measure.MeasureError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Calibration of the whole IP: the transient search with the logic, then the section edges around the result."""
import bisect
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

CAL_EN_S = 2e-3
# the compiled logic that calibrate.inc loads into the d_cosim model; `make rtl` builds it
LOGIC = deck.ROOT / "build" / "rtl" / "hubal_cal.vvp"
# the logic's inputs from their bridges in calibrate.inc
LOGIC_INPUTS = ["clk", "cmpd", "rst_n", "cal_en"]

SEARCH = """
.include {root}/benches/common/calibrate.inc
vinp vinp vcm 0
vinn vinn vcm 0

* copy of an OTA tail on pbias, drain held 0.35 V below vdd
xtc1 tcopy xtop.pbias tc1 vdd sg13_lv_pmos w=2.2u l=10u
xtc2 tc1 xtop.pbias tc2 vdd sg13_lv_pmos w=2.2u l=10u
xtc3 tc2 xtop.pbias tc3 vdd sg13_lv_pmos w=2.2u l=10u
xtc4 tc3 xtop.pbias tc4 vdd sg13_lv_pmos w=2.2u l=10u
xtc5 tc4 xtop.pbias vdd vdd sg13_lv_pmos w=2.2u l=10u
vtail vdd tcopy 0.35

.control
save c0 c1 c2 c3 c4 done pd vdd i(vtail) xtop.r xtop.tth xtop.nbias
tran 10u 64m 0 10u
eprvcd clk cmpd rst_n cal_en > logic.vcd
wrdata search_tail.txt i(vtail) v(c0) v(c1) v(c2) v(c3) v(c4) v(pd) v(vdd) v(xtop.r) v(xtop.tth) v(xtop.nbias)
meas tran t_done when v(done)=0.6 rise=1
let time_ms = (t_done - {cal_en}) * 1e3
meas tran bit0 find v(c0) at=63m
meas tran bit1 find v(c1) at=63m
meas tran bit2 find v(c2) at=63m
meas tran bit3 find v(c3) at=63m
meas tran bit4 find v(c4) at=63m
meas tran vdd_end find v(vdd) at=63m
let code_cal = (bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4) / vdd_end
print code_cal
meas tran pd_end find v(pd) at=63m
print time_ms
.endc
"""

# the section edges: each section's response against its own passband, into {name}.txt
EDGES = """
{params}
.include {root}/benches/common/static.inc
.control
{probe}
ac dec 40 0.5 100
let highpass = mag(v(xtop.h) / v(sig))
let lowpass = mag(v(vout) / v(xtop.h))
wrdata {name}.txt highpass lowpass
.endc
"""


# one clock period at 4.096 kHz, and the DAC's base of 40 units under the code
PERIOD = 1 / 4096
DAC_BASE = 40


def read_search(path):
    """Rows of search_tail.txt: time, tail copy (pA), nbias (mV), code bits, pd, vdd, r and tth (V)."""
    if not Path(path).is_file():
        raise measure.MeasureError(f"no search waveform {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
        if len(numbers) != 22:
            raise measure.MeasureError(f"{path}: {len(numbers)} columns where wrdata writes 22")
        vdd = numbers[15]
        rows.append({"time": numbers[0], "tail": abs(numbers[1]) * 1e12, "nbias": numbers[21] * 1e3,
                     "code": sum((bit > vdd / 2) << k for k, bit in enumerate(numbers[3:12:2])),
                     "pd": numbers[13] > vdd / 2, "r": numbers[17], "tth": numbers[19]})
    return rows


def held_levels(rows, code):
    """Tail copy current in pA and nbias in mV while the search holds code, and after done.

    Both follow the code, so the search figures are taken only while the search holds the final code,
    over the settled second half of each such stretch. Returns {"tail": (search, done), "nbias": (...)},
    with None for a state that the waveform never reaches.
    """
    stretches, current = [], []
    for row in rows:
        if not row["pd"] and row["code"] == code and row["time"] > 2.5e-3:
            current.append(row)
        elif current:
            stretches.append(current)
            current = []
    if current:
        stretches.append(current)
    found = {}
    for name in ("tail", "nbias"):
        weighted, span = 0.0, 0.0
        for stretch in stretches:
            start = (stretch[0]["time"] + stretch[-1]["time"]) / 2
            settled = [(row["time"], row[name]) for row in stretch if row["time"] >= start]
            for (t0, v0), (t1, v1) in zip(settled, settled[1:]):
                weighted += (v0 + v1) / 2 * (t1 - t0)
                span += t1 - t0
        done = [row[name] for row in rows if row["time"] >= 62e-3 and row["pd"]]
        done_mean = sum(done) / len(done) if done else None
        found[name] = (weighted / span if span >= 1e-3 and done else None, done_mean)
    return found


def trial_margins(rows):
    """(trial code, r - tth in mV) at the end of each trial's ramp.

    The logic samples the comparator at the clock edge that ends the ramp and changes the code (or, after
    the last trial, raises pd) one clock later, when it has already reset r, so each ramp is read just
    before the edge a period before that change. The warm-up's own change from the nominal code starts
    no trial and is skipped.
    """
    times = [row["time"] for row in rows]
    found = []
    for before, after in zip(rows, rows[1:]):
        if before["pd"] or before["time"] < 2.5e-3 or (after["code"] == before["code"] and not after["pd"]):
            continue
        end = after["time"] - PERIOD - 2e-6
        index = max(0, min(len(rows) - 1, bisect.bisect_right(times, end) - 1))
        at = rows[index]
        if at["pd"] or (found and at["time"] <= found[-1][0]):
            continue
        found.append((at["time"], at["code"], (at["r"] - at["tth"]) * 1e3))
    return [(code, margin) for _, code, margin in found[1:]]


def trip_code(margins):
    """The code, as a real number, at which the ramp meets the threshold, and the ramp's slope in mV
    an LSB: a least-squares line of the trials' margins against DAC_BASE + code."""
    codes = sorted({code for code, _ in margins})
    if len(codes) < 2:
        raise measure.MeasureError(f"trip code needs trials at two codes at least, got {codes}")
    count = len(margins)
    xs = [DAC_BASE + code for code, _ in margins]
    ys = [margin for _, margin in margins]
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if slope >= 0:
        raise measure.MeasureError(f"the ramp does not grow with the code (margin slope {slope:.3f} mV)")
    return mean_x - mean_y / slope - DAC_BASE, -slope


def edges_at_codes(env, folder, codes, seed=""):
    """Section edges at each code, each from its own checked operating point; returns them and a seed.

    Each code's held operating point starts from the previous code's, since at ss a cold start failed
    at one code of a sweep whose neighbours converged.
    """
    vdd = float(env["vdd"])
    edges = {}
    for code in sorted(codes):
        body = EDGES.format(params=deck.code_params(code, vdd), root=deck.ROOT, name=f"code_{code}",
                            probe=deck.op_probe("xtop."))
        _, seed = deck.small_signal(f"edges_{code}", f"hubal_top section edges at code {code}", body, env, folder,
                                    label=f"code{code}_", seed=seed)
        edges[code] = measure.section_edges(folder / f"code_{code}.txt")
    return edges, seed


def search(env, folder):
    """The transient search of the whole IP from a supply ramp, with the logic; returns its figures and code."""
    # Without it ngspice runs on with the logic's outputs at 0, which is no search.
    if not LOGIC.is_file():
        raise deck.RunError(f"there is no compiled logic {LOGIC}; `make rtl` builds it")
    body = SEARCH.format(root=deck.ROOT, cal_en=CAL_EN_S)
    log = deck.run("search", deck.compose("hubal_top calibration search", body, env, stdcells=True), folder)
    found = deck.values(log, "time_ms", "code_cal", "pd_end")
    # An unknown input is a false state of the logic: Icarus takes 0 to x and x to 1 as two rising edges.
    unknown = {name: times for name, times in measure.vcd_unknowns(Path(folder) / "logic.vcd", LOGIC_INPUTS).items()
               if times}
    if unknown:
        raise deck.RunError("the logic saw an unknown input: " + ", ".join(
            f"{name} at {times[0] * 1e3:.4f} ms ({len(times)} in all)" for name, times in unknown.items()))
    code_cal = round(found["code_cal"])
    if abs(found["code_cal"] - code_cal) > 0.05 or not 0 <= code_cal <= 31:
        raise deck.RunError(f"code outputs do not settle to a code ({found['code_cal']})")
    if found["pd_end"] < float(env["vdd"]) / 2:
        raise deck.RunError("the replica is still powered up at the end of the search")
    return found, code_cal


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    found, code_cal = search(env, folder)

    edges, seed = {}, ""
    low_code, high_code = max(0, code_cal - 2), min(31, code_cal + 2)
    for step in range(16):
        wanted = [code for code in range(low_code, high_code + 1) if code not in edges]
        if step == 0 and deck.NOMINAL_CODE not in wanted:
            wanted.append(deck.NOMINAL_CODE)
        found_edges, seed = edges_at_codes(env, folder, wanted, seed)
        edges.update(found_edges)
        window = {code: edges[code] for code in range(low_code, high_code + 1)}
        best = measure.best_code(window)
        # the edges move monotonically with the code, so a best code inside the window is the best of all
        if (best > low_code or low_code == 0) and (best < high_code or high_code == 31):
            break
        low_code, high_code = max(0, best - 2), min(31, best + 2)
    else:
        raise deck.RunError("no best code found within 16 windows")
    rows = read_search(folder / "search_tail.txt")
    levels = held_levels(rows, code_cal)
    trip, slope = trip_code(trial_margins(rows))
    window = {code: edges[code] for code in range(max(0, best - 2), min(31, best + 2) + 1) if code in edges}
    centre = measure.centre_code(window)
    tail_search, tail_done = levels["tail"]
    nbias_search, nbias_done = levels["nbias"]
    low, high = edges[code_cal]
    low_nominal, high_nominal = edges[deck.NOMINAL_CODE]

    print(f"time_ms = {found['time_ms']:.3f}")
    print(f"code_cal = {code_cal}")
    print(f"code_best = {best}")
    print(f"code_error_lsb = {abs(code_cal - best)}")
    print(f"code_offset_lsb = {code_cal - best}")
    print(f"code_trip = {trip:.3f}")
    print(f"code_centre = {centre:.3f}")
    print(f"trip_offset_lsb = {trip - centre:.3f}")
    print(f"ramp_slope_mv = {slope:.4f}")
    print(f"low_edge_hz = {low:.4f}")
    print(f"high_edge_hz = {high:.4f}")
    print(f"low_edge_untrimmed_hz = {low_nominal:.4f}")
    print(f"high_edge_untrimmed_hz = {high_nominal:.4f}")
    print(f"low_edge_best_hz = {edges[best][0]:.4f}")
    print(f"high_edge_best_hz = {edges[best][1]:.4f}")
    if tail_done is None:
        raise deck.RunError("pd is not high after done")
    if tail_search is None:
        print(f"the search never held code {code_cal} for 1 ms, so tail_search_pa is not measured")
    else:
        print(f"tail_search_pa = {tail_search:.3f}")
        print(f"tail_shift_pct = {100 * (tail_search / tail_done - 1):.3f}")
    print(f"tail_done_pa = {tail_done:.3f}")
    if nbias_search is not None:
        print(f"nbias_search_mv = {nbias_search:.3f}")
        print(f"nbias_shift_mv = {nbias_search - nbias_done:.3f}")
    print(f"nbias_done_mv = {nbias_done:.3f}")


if __name__ == "__main__":
    deck.command("calibration", main, measure.MeasureError)

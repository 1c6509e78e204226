#!/usr/bin/env python3
"""Calibration of the whole IP: the transient search with the logic, then the section edges around the result."""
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
save c0 c1 c2 c3 c4 done pd vdd i(vtail) xtop.r xtop.tth
tran 10u 64m 0 10u
eprvcd clk cmpd rst_n cal_en > logic.vcd
wrdata search_tail.txt i(vtail) v(c0) v(c1) v(c2) v(c3) v(c4) v(pd) v(vdd) v(xtop.r) v(xtop.tth)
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


def tail_currents(path, code):
    """Tail copy current in pA while the search holds code, and after done.

    The tail follows the code, so the search figure is taken only while the search holds the final
    code, over the settled second half of each such stretch.
    """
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
        if len(numbers) != 20:
            raise measure.MeasureError(f"{path}: {len(numbers)} columns where wrdata writes 20")
        rows.append((numbers[0], abs(numbers[1]), numbers[3:12:2], numbers[13], numbers[15]))
    stretches, current = [], []
    for time, tail, bits, pd, vdd in rows:
        held = sum((bit > vdd / 2) << k for k, bit in enumerate(bits))
        if pd < vdd / 2 and held == code and time > 2.5e-3:
            current.append((time, tail))
        elif current:
            stretches.append(current)
            current = []
    if current:
        stretches.append(current)
    weighted, span = 0.0, 0.0
    for stretch in stretches:
        start = (stretch[0][0] + stretch[-1][0]) / 2
        settled = [point for point in stretch if point[0] >= start]
        for (t0, i0), (t1, i1) in zip(settled, settled[1:]):
            weighted += (i0 + i1) / 2 * (t1 - t0)
            span += t1 - t0
    done = [tail for time, tail, _, pd, vdd in rows if time >= 62e-3 and pd > vdd / 2]
    if span < 1e-3 or not done:
        return None, (sum(done) / len(done) * 1e12 if done else None)
    return weighted / span * 1e12, sum(done) / len(done) * 1e12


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
    tail_search, tail_done = tail_currents(folder / "search_tail.txt", code_cal)
    low, high = edges[code_cal]
    low_nominal, high_nominal = edges[deck.NOMINAL_CODE]

    print(f"time_ms = {found['time_ms']:.3f}")
    print(f"code_cal = {code_cal}")
    print(f"code_best = {best}")
    print(f"code_error_lsb = {abs(code_cal - best)}")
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


if __name__ == "__main__":
    deck.command("calibration", main, measure.MeasureError)

"""Measurements on waveforms and responses that ngspice wrote with wrdata."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors as (x, [y0, y1, ...])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    x = data[:, 0]
    return x, [data[:, 2 * index + 1] for index in range(columns)]


def tone_amplitude(time, signal, frequency, start, stop, step=None):
    """Amplitude of one tone over [start, stop], which must hold whole periods."""
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("window lies outside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError("window does not hold a whole number of periods")
    step = step or (stop - start) / 4096
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    return 2 * abs(np.mean(values * np.exp(-1j * phase)))


def selectivity_db(time, signal, start, stop, wanted=10.0, unwanted=(1.0, 60.0)):
    """Wanted tone over the larger unwanted tone, in dB."""
    main = tone_amplitude(time, signal, wanted, start, stop)
    worst = max(tone_amplitude(time, signal, tone, start, stop) for tone in unwanted)
    if worst <= 0 or main <= 0:
        raise MeasureError("a tone has zero amplitude")
    return 20 * math.log10(main / worst)


def thd_db(time, signal, fundamental, start, stop, harmonics=5):
    """Total harmonic distortion from the 2nd to the given harmonic, in dB."""
    base = tone_amplitude(time, signal, fundamental, start, stop)
    if base <= 0:
        raise MeasureError("no fundamental")
    rest = [tone_amplitude(time, signal, fundamental * k, start, stop) for k in range(2, harmonics + 1)]
    return 10 * math.log10(sum(a * a for a in rest) / base ** 2)


def crossing(frequency, magnitude, level, rising):
    """Frequency where the magnitude crosses level, interpolated in log frequency."""
    above = magnitude >= level
    for index in range(len(magnitude) - 1):
        if rising and not above[index] and above[index + 1]:
            break
        if not rising and above[index] and not above[index + 1]:
            break
    else:
        raise MeasureError("no crossing of the level")
    f0, f1 = math.log10(frequency[index]), math.log10(frequency[index + 1])
    m0, m1 = magnitude[index], magnitude[index + 1]
    return 10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def highpass_edge(frequency, magnitude, passband=5.0):
    """-3 dB point of a highpass section against its own gain at `passband` times the edge.

    The edge f is where |H(f)| = |H(passband * f)| / sqrt(2), so a passband gain other than 1 (set by
    gm1/gm2 in the filter) is not read as an edge error.
    """
    logf = np.log10(frequency)
    inside = frequency * passband <= frequency[-1]
    if inside.sum() < 2:
        raise MeasureError("the sweep does not reach the highpass passband")
    reference = np.interp(logf[inside] + math.log10(passband), logf, magnitude)
    ratio = magnitude[inside] / reference
    return crossing(frequency[inside], ratio, 1 / math.sqrt(2), rising=True)


def lowpass_edge(frequency, magnitude, decade=10.0):
    """-3 dB point of a lowpass section against its DC gain, read at the lowest swept frequency.

    The lowest frequency must lie a decade or more below the edge, where the section's gain is within
    1e-4 of its DC gain.
    """
    edge = crossing(frequency, magnitude / magnitude[0], 1 / math.sqrt(2), rising=False)
    if frequency[0] * decade > edge:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, too close to the lowpass edge at {edge:.3g} Hz")
    return edge


def section_edges(path):
    """Lower and upper edge from a wrdata file of |v(H)/vd| and |v(vout)/v(H)|."""
    frequency, (highpass, lowpass) = read_wrdata(path, 2)
    return highpass_edge(frequency, highpass), lowpass_edge(frequency, lowpass)


def phase_margin(frequency, gain):
    """Phase margin in degrees of a complex loop gain at its unity crossing."""
    magnitude = np.abs(gain)
    crossing_frequency = crossing(frequency, magnitude, 1.0, rising=False)
    where = math.log10(crossing_frequency)
    logf = np.log10(frequency)
    at = complex(np.interp(where, logf, gain.real), np.interp(where, logf, gain.imag))
    phase = math.degrees(math.atan2(at.imag, at.real))
    if phase > 0:
        phase -= 360
    return 180 + phase, crossing_frequency


def best_code(edges, low_target=8.0, high_target=12.0):
    """Code whose larger relative edge error is smallest; edges maps code to (low, high)."""
    if not edges:
        raise MeasureError("no codes")

    def error(code):
        low, high = edges[code]
        return max(abs(low / low_target - 1), abs(high / high_target - 1))

    return min(sorted(edges), key=error)


def centre_code(edges, low_target=8.0, high_target=12.0):
    """The code, as a real number, at which the two edges' relative errors are equal and opposite.

    Between two neighbouring codes the errors are taken as linear in the code. The best code is this
    figure rounded, so a truncating search centred on it must trip half an LSB above it.
    """
    codes = sorted(edges)
    if len(codes) < 2 or any(b != a + 1 for a, b in zip(codes, codes[1:])):
        raise MeasureError(f"centre code needs neighbouring codes, got {codes}")
    balance = [edges[code][0] / low_target + edges[code][1] / high_target - 2 for code in codes]
    for (code, left), right in zip(zip(codes, balance), balance[1:]):
        if left == 0:
            return float(code)
        if (left < 0) != (right < 0):
            return code + left / (left - right)
    if balance[-1] == 0:
        return float(codes[-1])
    raise MeasureError(f"the edges' errors do not balance between codes {codes[0]} and {codes[-1]}")


def vcd_unknowns(path, names):
    """Times in seconds at which each named one-bit signal of a VCD file (ngspice's eprvcd) held x or z.

    Every named signal must be declared, and every line after the header must be a time or a value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    scale, ids, body = None, {}, None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["$timescale"]:
            units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            text = "".join(words[1:-1])
            digits = text.rstrip("munpfs")
            if words[-1] != "$end" or digits not in ("1", "10", "100") or text[len(digits):] not in units:
                raise MeasureError(f"{path}: unreadable timescale '{line.strip()}'")
            scale = int(digits) * units[text[len(digits):]]
        elif words[:1] == ["$var"]:
            if len(words) != 6 or words[2] != "1" or words[-1] != "$end":
                raise MeasureError(f"{path}: unreadable variable '{line.strip()}'")
            ids[words[3]] = words[4]
        elif words[:1] == ["$enddefinitions"]:
            body = lines[number + 1:]
            break
    if scale is None or body is None:
        raise MeasureError(f"{path}: no VCD header")
    missing = [name for name in names if name not in ids.values()]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    found, time = {name: [] for name in names}, 0.0
    for line in body:
        text = line.strip()
        if not text or text in ("$dumpvars", "$end"):
            continue
        if text.startswith("#") and text[1:].isdigit():
            time = int(text[1:]) * scale
        elif text[0] in "01xXzZ" and text[1:] in ids:
            if text[0] in "xXzZ" and ids[text[1:]] in found:
                found[ids[text[1:]]].append(time)
        else:
            raise MeasureError(f"{path}: unreadable line '{text}'")
    return found

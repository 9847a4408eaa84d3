from typing import NamedTuple

import numpy as np

from .waveform import check_waveform, resample, window

MIN_CYCLES = 4
HYSTERESIS = 0.05  # of the half peak-to-peak, against chatter at a crossing
GUARD_BINS = 6
GUARD_FRACTION = 0.01  # of f0, around DC and every even harmonic
LV_PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
GROUNDS = ("0", "gnd")


def rising_crossings(t, x, hysteresis=0.0):
    """Interpolated times where x rises through zero, after first falling below -hysteresis."""
    t, x = check_waveform(t, x)
    below = x < 0
    candidates = np.flatnonzero(below[:-1] & ~below[1:])
    armed_at = np.flatnonzero(x < -hysteresis) if hysteresis > 0 else np.flatnonzero(below)

    times = []
    last = -1
    for index in candidates:
        position = np.searchsorted(armed_at, last + 1)
        if position >= armed_at.size or armed_at[position] > index:
            continue
        fraction = -x[index] / (x[index + 1] - x[index])
        times.append(t[index] + fraction * (t[index + 1] - t[index]))
        last = index
    return np.array(times)


def _cycles(t, v, t_from, minimum):
    t, v = window(t, v, t_from=t_from)
    level = v - v.mean()
    half_span = 0.5 * (level.max() - level.min())
    if half_span <= 0:
        raise ValueError("signal is constant over the window")
    crossings = rising_crossings(t, level, HYSTERESIS * half_span)
    if crossings.size < minimum + 1:
        raise ValueError(f"{max(crossings.size - 1, 0)} full cycles in the window, need at least {minimum}")
    return t, v, crossings


def _cycle_amplitudes(t, v, crossings):
    edges = np.searchsorted(t, crossings)
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        segment = v[start:stop]
        if segment.size < 2:
            raise ValueError("fewer than 2 samples in a cycle, the time step is too coarse")
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(amplitudes)


# FREQUENCY AND AMPLITUDE

def frequency(t, v, t_from=None):
    """Oscillation frequency in Hz from rising zero crossings of v minus its mean."""
    _, _, crossings = _cycles(t, v, t_from, MIN_CYCLES)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def amplitude(t, v, t_from=None):
    """Mean over whole cycles of (max - min) / 2."""
    t, v, crossings = _cycles(t, v, t_from, MIN_CYCLES)
    return float(_cycle_amplitudes(t, v, crossings).mean())


def envelope(t, v):
    """Per-cycle amplitude against the middle time of each cycle."""
    t, v, crossings = _cycles(t, v, None, 1)
    return 0.5 * (crossings[:-1] + crossings[1:]), _cycle_amplitudes(t, v, crossings)


def t90(t, v, t_edge, final_from):
    """Time from t_edge until the cycle amplitude reaches 90% of its final value for good."""
    if final_from <= t_edge:
        raise ValueError("final_from must come after t_edge")
    final = amplitude(t, v, t_from=final_from)
    t, v = window(t, v, t_from=t_edge)
    times, amplitudes = envelope(t, v)
    low = np.flatnonzero(amplitudes < 0.9 * final)
    first = 0 if low.size == 0 else low[-1] + 1
    if first >= amplitudes.size:
        raise ValueError("amplitude never stays at 90% of its final value")
    return float(times[first] - t_edge)


# COMMON MODE

def _line(spectrum, index, scale, allowed=None):
    # Hann main lobe and first sidelobes, summed in power so that scalloping drops out
    lobe = slice(max(index - 3, 0), index + 4)
    power = np.abs(spectrum[lobe]) ** 2
    if allowed is not None:
        power = power[allowed[lobe]]
    return 2.0 * np.sqrt(np.sum(power) / scale)


def cm_ratio(t, vp, vn, t_from=None):
    """Largest common-mode line that is not DC or an even harmonic of f0, over the differential fundamental."""
    t, vp, vn = window(t, vp, vn, t_from=t_from)
    f0 = frequency(t, vp - vn)
    t, vp, vn = resample(t, vp, vn)
    step = t[1] - t[0]
    if f0 * step > 0.25:
        raise ValueError(f"time step {step:.3g} s is too coarse for f0 = {f0:.4g} Hz")

    # Drift of the bias would leak around DC, so the common mode loses its linear trend first.
    common = 0.5 * (vp + vn)
    common = common - np.polyval(np.polyfit(t - t[0], common, 1), t - t[0])
    differential = vp - vn

    hann = np.hanning(t.size)
    scale = t.size * np.sum(hann ** 2)
    cm_spectrum = np.fft.rfft(common * hann)
    diff_spectrum = np.fft.rfft((differential - differential.mean()) * hann)
    frequencies = np.fft.rfftfreq(t.size, step)
    resolution = frequencies[1]

    # fundamental
    near = np.flatnonzero(np.abs(frequencies - f0) <= 3 * resolution)
    peak = near[np.argmax(np.abs(diff_spectrum[near]))]
    fundamental = _line(diff_spectrum, peak, scale)

    # common-mode lines off DC and the even harmonics
    guard = max(GUARD_BINS * resolution, GUARD_FRACTION * f0)
    allowed = np.ones(frequencies.size, dtype=bool)
    for harmonic in np.arange(0.0, frequencies[-1] + guard, 2 * f0):
        allowed &= np.abs(frequencies - harmonic) > guard
    if not np.any(allowed):
        raise ValueError("no common-mode bins left outside the guards, the record is too short")
    candidates = np.flatnonzero(allowed)
    worst = candidates[np.argmax(np.abs(cm_spectrum[candidates]))]
    return float(_line(cm_spectrum, worst, scale, allowed) / fundamental)


# DEVICE VOLTAGES

def _node(waveforms, node, size):
    if node.lower() in GROUNDS:
        return np.zeros(size)
    if node not in waveforms:
        raise ValueError(f"node {node!r} is not in the waveforms")
    return waveforms[node]


def max_pair_voltage(waveforms, devices):
    """Worst sg13_lv terminal pair (absolute) and worst npn13G2 collector-emitter voltage (signed)."""
    if not devices:
        raise ValueError("no devices given")
    if not waveforms:
        raise ValueError("no waveforms given")
    arrays = {name: np.asarray(values, dtype=float) for name, values in waveforms.items()}
    size = next(iter(arrays.values())).size
    for name, values in arrays.items():
        if values.ndim != 1 or values.size != size or size == 0:
            raise ValueError(f"waveform {name!r} has {values.size} points, expected {size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"waveform {name!r} contains NaN or infinity")

    lv_max, lv_worst = None, None
    vce_max, vce_worst = None, None
    for device, kind, terminals in devices:
        if kind == "lv":
            if set(terminals) != {"d", "g", "s", "b"}:
                raise ValueError(f"{device}: lv terminals must be d g s b, got {sorted(terminals)}")
            for first, second in LV_PAIRS:
                difference = _node(arrays, terminals[first], size) - _node(arrays, terminals[second], size)
                value = float(np.max(np.abs(difference)))
                if lv_max is None or value > lv_max:
                    lv_max, lv_worst = value, (device, f"{first}-{second}")
        elif kind == "hbt":
            if set(terminals) != {"c", "b", "e"}:
                raise ValueError(f"{device}: hbt terminals must be c b e, got {sorted(terminals)}")
            value = float(np.max(_node(arrays, terminals["c"], size) - _node(arrays, terminals["e"], size)))
            if vce_max is None or value > vce_max:
                vce_max, vce_worst = value, device
        else:
            raise ValueError(f"{device}: kind must be 'lv' or 'hbt', got {kind!r}")
    return lv_max, lv_worst, vce_max, vce_worst


def max_forward_vbc(waveforms, devices, names):
    """Largest base-collector voltage over the run of the named npn13G2 devices, with the device that reaches it."""
    if not names:
        raise ValueError("no devices named")
    terminals = {device: pins for device, kind, pins in devices if kind == "hbt"}
    worst, worst_device = None, None
    for name in names:
        if name not in terminals:
            raise ValueError(f"{name} is not an npn13G2 of the netlist")
        pins = terminals[name]
        base = np.asarray(_node(waveforms, pins["b"], 0), dtype=float)
        collector = np.asarray(_node(waveforms, pins["c"], base.size), dtype=float)
        if base.ndim != 1 or base.size == 0 or base.shape != collector.shape:
            raise ValueError(f"{name}: base and collector waveforms differ in length or are empty")
        if not (np.all(np.isfinite(base)) and np.all(np.isfinite(collector))):
            raise ValueError(f"{name}: base or collector waveform contains NaN or infinity")
        value = float(np.max(base - collector))
        if worst is None or value > worst:
            worst, worst_device = value, name
    return worst, worst_device


# WORST OF SEVERAL READINGS

def worst(values, highest):
    """(key, value) of the highest or the lowest of {key: value}, the first key on a tie."""
    if not values:
        raise ValueError("no values given")
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"value at {key} is {value}")
    key = (max if highest else min)(values, key=values.get)
    return key, float(values[key])


# TUNING AND PUSHING

def kvco(vtune, freq):
    """Slope in Hz/V between neighbouring tuning points, at their mid voltages."""
    vtune, freq = check_waveform(vtune, freq)
    return 0.5 * (vtune[:-1] + vtune[1:]), np.diff(freq) / np.diff(vtune)


def peak_kvco(vtune, freq):
    """Steepest slope between neighbouring tuning points, by magnitude and with its sign, and its mid voltage."""
    middles, slopes = kvco(vtune, freq)
    steepest = int(np.argmax(np.abs(slopes)))
    return float(slopes[steepest]), float(middles[steepest])


def one_sided_shift(reference, reading, ends):
    """(down, up): the largest fall and the largest rise from reference to reading at the same vtune ends.

    Both are given as {vtune: frequency}; a direction that no end moves in gives 0.
    """
    changes = []
    for end in ends:
        for name, values in (("reference", reference), ("reading", reading)):
            if end not in values:
                raise ValueError(f"{name} has no frequency at vtune {end} V")
            if not np.isfinite(values[end]):
                raise ValueError(f"{name} at vtune {end} V is {values[end]}")
        changes.append(reading[end] - reference[end])
    if not changes:
        raise ValueError("no vtune ends given")
    return max(0.0, -min(changes)), max(0.0, max(changes))


def pushing(vdd_low, f_low, vdd_high, f_high):
    """Frequency change per volt of supply, in Hz/V."""
    values = np.array([vdd_low, f_low, vdd_high, f_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("pushing inputs contain NaN or infinity")
    if vdd_high <= vdd_low:
        raise ValueError("vdd_high must be above vdd_low")
    return (f_high - f_low) / (vdd_high - vdd_low)


# BAND TABLE

def least_overlap(spans, low, high):
    """Least overlap of adjacent codes whose junction falls within low..high, in the spans' unit.

    spans holds (lowest, highest) frequency of each code. A gap between two
    neighbours is a negative overlap.
    """
    spans = sorted((float(a), float(b)) for a, b in spans)
    if len(spans) < 2:
        raise ValueError("need the spans of at least two codes")
    for a, b in spans:
        if not (np.isfinite(a) and np.isfinite(b)) or b < a:
            raise ValueError(f"span {a} to {b} is not a range")
    overlaps = []
    for (_, upper), (lower, _) in zip(spans[:-1], spans[1:]):
        if low <= 0.5 * (upper + lower) <= high:
            overlaps.append(upper - lower)
    if not overlaps:
        raise ValueError(f"no junction of adjacent codes lies within {low} to {high}")
    return min(overlaps)


class CodeSpan(NamedTuple):
    low: float
    high: float
    span: float
    centre: float
    kvco: float  # span over the vtune range


def code_spans(table, vtune_range):
    """{code: CodeSpan} from {code: {vtune: frequency}}, over every reading of each code."""
    if not vtune_range > 0:
        raise ValueError(f"vtune range must be positive, got {vtune_range}")
    spans = {}
    for code, readings in sorted(table.items()):
        values = np.asarray(list(readings.values()), dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"code {code} needs two or more finite readings")
        low, high = float(values.min()), float(values.max())
        spans[code] = CodeSpan(low, high, high - low, 0.5 * (low + high), (high - low) / vtune_range)
    if len(spans) < 2:
        raise ValueError("need the readings of at least two codes")
    return spans


def largest_centre_step(spans):
    """Largest gap between code centres that are neighbours in frequency."""
    centres = sorted(span.centre for span in spans.values())
    if len(centres) < 2:
        raise ValueError("need the centres of at least two codes")
    return float(np.max(np.diff(centres)))


def nearest_centre(spans, target):
    """(code, distance) of the code centre nearest target, the lower code on a tie."""
    if not spans:
        raise ValueError("no codes given")
    code = min(sorted(spans), key=lambda code: abs(spans[code].centre - target))
    return code, abs(spans[code].centre - target)


def figure_of_merit(pn_dbc, f0_hz, power_w, offset_hz):
    """The oscillator's FoM in dB as the field quotes it: PN - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    values = np.array([pn_dbc, f0_hz, power_w, offset_hz], dtype=float)
    if not np.all(np.isfinite(values)) or min(f0_hz, power_w, offset_hz) <= 0 or offset_hz >= f0_hz:
        raise ValueError(f"figure of merit of {pn_dbc} dBc/Hz at {offset_hz} Hz, f0 {f0_hz} Hz and {power_w} W")
    return float(pn_dbc - 20 * np.log10(f0_hz / offset_hz) + 10 * np.log10(power_w / 1e-3))


def mean_power(t, supply, current, t_from, t_to):
    """Mean of -supply * current in W over the window, the power a source delivers."""
    ts, power = window(t, -np.asarray(supply) * np.asarray(current), t_from=t_from, t_to=t_to)
    if ts.size < 2:
        raise ValueError("no samples in the power window")
    return float(np.trapezoid(power, ts) / (ts[-1] - ts[0]))

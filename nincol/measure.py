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


# TUNING AND PUSHING

def kvco(vtune, freq):
    """Slope in Hz/V between neighbouring tuning points, at their mid voltages."""
    vtune, freq = check_waveform(vtune, freq)
    return 0.5 * (vtune[:-1] + vtune[1:]), np.diff(freq) / np.diff(vtune)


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

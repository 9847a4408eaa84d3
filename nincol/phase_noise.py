import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MIN_CYCLES, amplitude, frequency, rising_crossings, worst
from .sim import run_ngspice
from .waveform import check_waveform, read_wrdata, window

BOLTZMANN = 1.380649e-23
OPEN_NODE = 1e9         # ohm, above any bias line at DC


# PHASE SHIFT AND SENSITIVITY

def phase_shift(t, v_ref, v_pert, f0, t_from, t_pert=None):
    """Phase of v_pert against v_ref in rad from rising zero crossings after t_from.

    A later crossing is a negative shift (a lag). v_pert may sit on its own time base t_pert.
    """
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive frequency, got {f0}")
    t_pert = t if t_pert is None else t_pert
    t_ref, v_ref = window(t, v_ref, t_from=t_from)
    t_pert, v_pert = window(t_pert, v_pert, t_from=t_from)

    # Both runs cross the same level, taken from the reference.
    level = v_ref.mean()
    half_span = 0.5 * (v_ref.max() - v_ref.min())
    if half_span <= 0:
        raise ValueError("reference is constant after t_from")
    hysteresis = 0.05 * half_span
    reference = rising_crossings(t_ref, v_ref - level, hysteresis)
    perturbed = rising_crossings(t_pert, v_pert - level, hysteresis)
    if min(reference.size, perturbed.size) < MIN_CYCLES + 1:
        raise ValueError(f"need {MIN_CYCLES + 1} rising crossings after t_from in both runs")

    # pair every reference crossing with the nearest perturbed one, dropping partners lost at the ends
    period = 1.0 / f0
    after = np.clip(np.searchsorted(perturbed, reference), 1, perturbed.size - 1)
    before = after - 1
    nearest = np.where(np.abs(perturbed[after] - reference) < np.abs(perturbed[before] - reference), after, before)
    delays = perturbed[nearest] - reference
    delays = delays[np.abs(delays) < 0.5 * period]
    if delays.size < MIN_CYCLES:
        raise ValueError(f"only {delays.size} crossings of the two runs pair up after t_from")
    if np.max(np.abs(delays)) > 0.25 * period:
        raise ValueError("crossings of the two runs are more than a quarter period apart")
    return float(-2 * math.pi * f0 * delays.mean())


def sensitivity(injections):
    """(theta, s) sorted by theta from (theta, dphi, dq) triples, s = dphi / dq in rad/C."""
    rows = np.asarray(injections, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] == 0:
        raise ValueError("injections must be a non-empty list of (theta, dphi, dq)")
    if not np.all(np.isfinite(rows)):
        raise ValueError("injections contain NaN or infinity")
    if np.any(rows[:, 2] == 0):
        raise ValueError("an injection has zero charge")
    rows = rows[np.argsort(rows[:, 0])]
    return rows[:, 0], rows[:, 1] / rows[:, 2]


# NOISE

def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value}")


def phase_noise_dbc(sensitivities, noise_psd, offset_hz):
    """Estimate of L(offset) in dBc/Hz from s(theta) at equally spaced phases and white S_i in A^2/Hz."""
    values = np.asarray(sensitivities, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("need sensitivities at two or more phases")
    if not np.all(np.isfinite(values)):
        raise ValueError("sensitivities contain NaN or infinity")
    _positive("noise_psd", noise_psd)
    _positive("offset_hz", offset_hz)
    rms_squared = np.mean(values ** 2)
    if rms_squared == 0:
        raise ValueError("all sensitivities are zero")
    return float(10 * np.log10(rms_squared * noise_psd / (2 * (2 * math.pi * offset_hz) ** 2)))


def fm_noise_dbc(kvco_hz_per_v, voltage_psd_v2_per_hz, offset_hz):
    """Estimate of L(offset) in dBc/Hz from white tuning voltage noise through Kvco."""
    if not math.isfinite(kvco_hz_per_v) or kvco_hz_per_v == 0:
        raise ValueError(f"kvco must be finite and non-zero, got {kvco_hz_per_v}")
    _positive("voltage_psd_v2_per_hz", voltage_psd_v2_per_hz)
    _positive("offset_hz", offset_hz)
    return float(10 * np.log10(kvco_hz_per_v ** 2 * voltage_psd_v2_per_hz / (2 * offset_hz ** 2)))


def add_dbc(*levels):
    """Sum of uncorrelated contributions given in dB."""
    values = np.asarray(levels, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need one or more finite levels")
    return float(10 * np.log10(np.sum(10 ** (values / 10))))


def worst_dbc(estimates):
    """(label, level) of the highest of {label: dBc/Hz}, the first label on a tie."""
    return worst(estimates, highest=True)


# BIAS LINES

def line_sensitivity(f_moved, f_base, shift_v):
    """df/dV in Hz/V from a frequency read with the line moved by shift_v and one read without."""
    for name, value in (("f_moved", f_moved), ("f_base", f_base)):
        _positive(name, value)
    _positive("shift_v", shift_v)
    return (f_moved - f_base) / shift_v


def read_line_noise(path, offset_hz, low_hz):
    """(DC impedance in ohm, density at offset_hz in V^2/Hz) from a line's .noise wrdata file.

    The file holds the input-referred and output spectra at low_hz and offset_hz, against a test
    current into the line. Their ratio at low_hz is the line's impedance at DC.
    """
    data = read_wrdata(path, ["inoise_spectrum", "onoise_spectrum"])
    if "frequency" not in data:
        raise ValueError(f"{path}: not a .noise output (no frequency column)")
    frequencies, inoise, onoise = data["frequency"], data["inoise_spectrum"], data["onoise_spectrum"]
    if frequencies.size != 2:
        raise ValueError(f"{path}: {frequencies.size} frequencies, need {low_hz:g} and {offset_hz:g} Hz")
    for found, wanted in zip(frequencies, (low_hz, offset_hz)):
        if not math.isclose(found, wanted, rel_tol=1e-6):
            raise ValueError(f"{path}: found {found:g} Hz where {wanted:g} Hz was asked for")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ValueError(f"{path}: a noise spectrum is zero or negative")
    impedance = float(onoise[0] / inoise[0])
    if impedance > OPEN_NODE:
        raise ValueError(f"{path}: {impedance:.3g} ohm to the test current, the line is not connected")
    return impedance, float(onoise[1] ** 2)


def thermal_noise_psd(resistance, temperature_k=300.15):
    """4kT/R in A^2/Hz."""
    _positive("resistance", resistance)
    _positive("temperature_k", temperature_k)
    return 4 * BOLTZMANN * temperature_k / resistance


# INJECTION RUNS

@dataclass
class ImpulseSensitivity:
    f0: float
    amplitude: float
    theta: np.ndarray
    dphi: np.ndarray
    charge: float

    @property
    def s(self):
        return self.dphi / self.charge

    @property
    def s_rms(self):
        return float(np.sqrt(np.mean(self.s ** 2)))

    def phase_noise_dbc(self, noise_psd, offset_hz):
        return phase_noise_dbc(self.s, noise_psd, offset_hz)

    def summary(self, noise_psd, offset_hz=1e6):
        level = self.phase_noise_dbc(noise_psd, offset_hz)
        return (f"phase noise estimate (impulse sensitivity, {self.theta.size} injections): "
                f"{level:.2f} dBc/Hz at {offset_hz:.4g} Hz, f0 {self.f0 / 1e9:.4f} GHz, "
                f"amplitude {self.amplitude:.4f} V, rms sensitivity {self.s_rms:.4g} rad/C")


def _signal(path, signal):
    names = [signal] if isinstance(signal, str) else list(signal)
    data = read_wrdata(path, names)
    if "time" not in data:
        raise ValueError(f"{path}: not a transient (no time column)")
    if len(names) == 1:
        return check_waveform(data["time"], data[names[0]])
    if len(names) != 2:
        raise ValueError(f"signal must be one vector or a (p, n) pair, got {signal!r}")
    return check_waveform(data["time"], data[names[0]] - data[names[1]])


def injection_times(f0, t_start, phases, span=0.5):
    """Times of phases injections spread evenly over span of a period from t_start."""
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive frequency, got {f0}")
    if phases < 2:
        raise ValueError("need at least 2 phases")
    if not 0 < span <= 1:
        raise ValueError(f"span must be a fraction of a period, got {span}")
    return t_start + span * np.arange(phases) / (phases * f0)


def run_injections(build, signal, charge, f0, t_settle, t_measure, workdir, phases=5, span=0.5,
                   name="isf", ngspice="ngspice", env=None, timeout=None, simulate=None):
    """Impulse sensitivity of an oscillator from one deck that holds an unperturbed copy of it and
    one copy for each injection.

    build(times, charge, output) returns the deck: copy 0 is left alone and copy k takes the charge
    at times[k - 1], and every copy's signal is written to output with wr_singlescale and
    wr_vecnames. signal(k) gives the (p, n) vectors of copy k. The copies share one time base, so
    the step errors of an injected copy and of copy 0 cancel in their phase difference. Each
    injection's phase is counted from the last rising zero crossing of copy 0 before it, and the
    phase shift is read from crossings after t_measure. simulate(name, deck, output) runs the deck
    in workdir where ngspice alone should not (a bench's solver retries). With span 0.5 the injections cover half a
    period, which samples s squared over the whole period where s(theta + pi) = -s(theta), as for
    a differential charge into a symmetric pair.
    """
    if not (math.isfinite(charge) and charge > 0):
        raise ValueError(f"charge must be positive, got {charge}")
    times = injection_times(f0, t_settle, phases, span)
    if not t_measure > times[-1]:
        raise ValueError("t_measure must come after the last injection")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    deck = build(times, charge, output)
    if simulate is None:
        run_ngspice(deck, workdir, name, ngspice, env, timeout)
    else:
        simulate(name, deck, output)

    names = [vector for copy in range(phases + 1) for vector in signal(copy)]
    data = read_wrdata(output, names)
    if "time" not in data:
        raise ValueError(f"{output}: not a transient (no time column)")
    t = data["time"]
    copies = [check_waveform(t, data[p] - data[n])[1] for p, n in map(signal, range(phases + 1))]
    reference = copies[0]
    f_read = frequency(t, reference, t_from=t_settle)
    v0 = amplitude(t, reference, t_from=t_settle)

    # phase of each injection on copy 0
    level = window(t, reference, t_from=t_settle)[1].mean()
    t_window, v_window = window(t, reference, t_from=t_settle - 2.0 / f_read, t_to=times[-1])
    crossings = rising_crossings(t_window, v_window - level, 0.05 * v0)
    theta = np.empty(phases)
    for index, time in enumerate(times):
        before = crossings[crossings <= time]
        if before.size == 0:
            raise ValueError(f"no rising crossing of copy 0 before the injection at {time:.4g} s")
        theta[index] = 2 * math.pi * f_read * (time - before[-1])
    dphi = np.array([phase_shift(t, reference, copy, f_read, t_measure) for copy in copies[1:]])
    return ImpulseSensitivity(f_read, v0, theta, dphi, charge)

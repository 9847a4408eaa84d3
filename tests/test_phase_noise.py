import math
import shutil

import numpy as np
import pytest

from nincol.phase_noise import (BOLTZMANN, add_dbc, fm_noise_dbc, injection_times, phase_noise_dbc,
                                phase_shift, run_injections, sensitivity, thermal_noise_psd, worst_dbc)
from nincol.sim import SimulationError, run_ngspice

F0 = 58.7e9
KELVIN = 300.15  # ngspice default of 27 C

# Ideal tank with a noiseless cubic limiter, settling to 1 V in about 40 ps, one copy for each
# injection beside an unperturbed one. The charge goes into tp and out of tn as a smooth B-source
# pulse, because a PULSE or PWL source adds breakpoints that restart the integrator and move the
# phase by more than the injected charge does.
L_TANK, C_TANK, R_TANK = 100e-12, 100e-15, 200.0
G1 = 7.5e-3
G3 = 4 * (G1 - 1 / R_TANK) / 3


def tank_signal(copy):
    return (f"v(tp{copy})", f"v(tn{copy})")


def tank_deck(times, charge, output, copy_line=None):
    lines = ["* Ideal RLC tanks for the impulse sensitivity known answer", ".param width=0.2p"]
    for copy in range(len(times) + 1):
        p, n = f"tp{copy}", f"tn{copy}"
        lines += [f"l{copy} {p} {n} {L_TANK}", f"c{copy} {p} {n} {C_TANK} ic=1", f"r{copy} {p} {n} {R_TANK}",
                  f"rp{copy} {p} 0 1e9", f"rn{copy} {n} 0 1e9",
                  f"bneg{copy} {p} {n} i = -{G1}*v({p},{n}) + {G3}*v({p},{n})*v({p},{n})*v({p},{n})"]
        if copy:
            time = f"{times[copy - 1]:.9e}"
            lines.append(f"binj{copy} {n} {p} i = {charge:.9e}/(width*2.5066283)"
                         f"*exp(-0.5*((time-{time})/width)*((time-{time})/width))")
        if copy_line:
            lines.append(copy_line)
    vectors = " ".join(vector for copy in range(len(times) + 1) for vector in tank_signal(copy))
    lines += [".temp 27", ".options method=gear reltol=1e-4", ".tran 0.2p 3n 0 0.2p uic", ".control",
              "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {output} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


F0_TANK = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))


def ragged_time(stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(stop * F0 * 200)) / (F0 * 100)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# PHASE SHIFT

@pytest.mark.parametrize("delay", [1.3e-13, -1.3e-13, 4e-15])
def test_phase_shift_of_a_delay(delay):
    t_ref = ragged_time(1e-9, seed=3)
    t_pert = ragged_time(1e-9, seed=4)
    reference = 0.2 + np.sin(2 * np.pi * F0 * t_ref)
    delayed = 0.2 + np.sin(2 * np.pi * F0 * (t_pert - delay))
    shift = phase_shift(t_ref, reference, delayed, F0, 0.3e-9, t_pert=t_pert)
    assert shift == pytest.approx(-2 * math.pi * F0 * delay, rel=0.02, abs=1e-4)


def test_phase_shift_same_time_base():
    t = ragged_time(1e-9)
    shift = phase_shift(t, np.sin(2 * np.pi * F0 * t), np.sin(2 * np.pi * F0 * t + 0.3), F0, 0.2e-9)
    assert shift == pytest.approx(0.3, rel=0.01)


def test_phase_shift_failures():
    t = ragged_time(1e-9)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        phase_shift(t, v, v[:-1], F0, 0.2e-9)
    with pytest.raises(ValueError):
        phase_shift(t, v, np.where(t > 0.5e-9, np.nan, v), F0, 0.2e-9)
    with pytest.raises(ValueError):
        phase_shift(t, v, v, F0, 0.95e-9)
    with pytest.raises(ValueError):
        phase_shift(t, v, v, float("nan"), 0.2e-9)
    with pytest.raises(ValueError, match="quarter"):
        phase_shift(t, v, np.sin(2 * np.pi * F0 * t + 2.0), F0, 0.2e-9)


# SENSITIVITY AND NOISE

def test_sensitivity_sorts_and_divides():
    theta, s = sensitivity([(math.pi, -2e-3, 1e-16), (0.0, 1e-3, 1e-16), (math.pi / 2, 0.0, 2e-16)])
    assert np.allclose(theta, [0, math.pi / 2, math.pi])
    assert np.allclose(s, [1e13, 0.0, -2e13])
    with pytest.raises(ValueError):
        sensitivity([(0.0, 1e-3, 0.0)])
    with pytest.raises(ValueError):
        sensitivity([(0.0, float("nan"), 1e-16)])
    with pytest.raises(ValueError):
        sensitivity([])


def test_phase_noise_closed_form():
    # s = cos(theta) / qmax has rms 1 / (sqrt(2) qmax)
    qmax = 1e-13
    s = np.cos(2 * np.pi * np.arange(12) / 12) / qmax
    psd = 1e-22
    expected = 10 * math.log10(0.5 / qmax ** 2 * psd / (2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise_dbc(s, psd, 1e6) == pytest.approx(expected, abs=1e-9)
    assert phase_noise_dbc(s, 2 * psd, 1e6) - phase_noise_dbc(s, psd, 1e6) == pytest.approx(3.0103, abs=1e-4)
    assert phase_noise_dbc(2 * s, psd, 1e6) - phase_noise_dbc(s, psd, 1e6) == pytest.approx(6.0206, abs=1e-4)
    assert phase_noise_dbc(s, psd, 2e6) - phase_noise_dbc(s, psd, 1e6) == pytest.approx(-6.0206, abs=1e-4)


def test_noise_failures():
    with pytest.raises(ValueError):
        phase_noise_dbc([], 1e-22, 1e6)
    with pytest.raises(ValueError):
        phase_noise_dbc([1e12, np.nan], 1e-22, 1e6)
    with pytest.raises(ValueError):
        phase_noise_dbc([1e12, 2e12], -1e-22, 1e6)
    with pytest.raises(ValueError):
        phase_noise_dbc([1e12, 2e12], 1e-22, 0.0)
    with pytest.raises(ValueError):
        fm_noise_dbc(0.0, 1e-18, 1e6)
    with pytest.raises(ValueError):
        add_dbc()


def test_fm_noise_and_sum():
    # 5 GHz/V and 1 nV/sqrt(Hz) at 1 MHz
    assert fm_noise_dbc(5e9, 1e-18, 1e6) == pytest.approx(10 * math.log10(12.5e-12), abs=1e-9)
    assert fm_noise_dbc(-5e9, 4e-18, 1e6) - fm_noise_dbc(5e9, 1e-18, 1e6) == pytest.approx(6.0206, abs=1e-4)
    assert add_dbc(-100.0, -100.0) == pytest.approx(-96.9897, abs=1e-4)
    assert add_dbc(-90.0, -120.0) == pytest.approx(-89.9957, abs=1e-4)
    assert thermal_noise_psd(200.0, KELVIN) == pytest.approx(4 * BOLTZMANN * KELVIN / 200.0)


# KNOWN ANSWER IN NGSPICE

def test_ideal_tank_known_answer(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the phase-noise known answer"
    result = run_injections(tank_deck, tank_signal, 1e-16, F0_TANK, 1.0e-9, 1.8e-9, tmp_path, phases=10, span=1.0,
                            timeout=120)

    w0 = 2 * math.pi * result.f0
    assert result.f0 == pytest.approx(F0_TANK, rel=0.01)
    assert result.amplitude == pytest.approx(math.sqrt(4 * (G1 - 1 / R_TANK) / (3 * G3)), rel=0.02)
    assert np.allclose(np.diff(result.theta) % (2 * math.pi), 2 * math.pi / 10, atol=0.02)

    # s(theta) = cos(theta) / qmax, theta from the rising zero crossing
    qmax = C_TANK * result.amplitude
    assert np.allclose(result.s * qmax, np.cos(result.theta), atol=0.05)

    quality = w0 * R_TANK * C_TANK
    offset = 2 * math.pi * 1e6
    closed = 10 * math.log10(BOLTZMANN * KELVIN * R_TANK * w0 ** 2
                             / (result.amplitude ** 2 * quality ** 2 * offset ** 2))
    estimate = result.phase_noise_dbc(thermal_noise_psd(R_TANK, KELVIN), 1e6)
    assert estimate == pytest.approx(closed, abs=0.5)
    assert "estimate" in result.summary(thermal_noise_psd(R_TANK, KELVIN))

    # Half a period of phases samples the symmetric tank's s squared as the whole period does.
    half = run_injections(tank_deck, tank_signal, 1e-16, F0_TANK, 1.0e-9, 1.8e-9, tmp_path, phases=5, span=0.5,
                          timeout=120)
    assert np.allclose(half.s * qmax, np.cos(half.theta), atol=0.05)
    assert half.phase_noise_dbc(1.0, 1e6) == pytest.approx(result.phase_noise_dbc(1.0, 1e6), abs=0.2)


def test_injection_times():
    times = injection_times(62e9, 0.5e-9, 5)
    assert times[0] == 0.5e-9
    assert np.allclose(np.diff(times), 0.5 / (5 * 62e9), rtol=1e-12)
    assert np.allclose(np.diff(injection_times(62e9, 0.5e-9, 10, span=1.0)), 1 / (10 * 62e9), rtol=1e-12)
    for args in ((0.0, 0.5e-9, 5), (62e9, 0.5e-9, 1), (62e9, 0.5e-9, 5, 1.5), (float("nan"), 0.5e-9, 5)):
        with pytest.raises(ValueError):
            injection_times(*args)


def test_a_bench_can_run_the_deck(tmp_path):
    runs = []

    def simulate(name, deck, output):
        runs.append((name, output.name))
        run_ngspice(deck, tmp_path, name, timeout=120)

    result = run_injections(tank_deck, tank_signal, 1e-16, F0_TANK, 1.0e-9, 1.8e-9, tmp_path, phases=4,
                            name="tank", simulate=simulate)
    assert runs == [("tank", "tank.txt")]
    assert result.dphi.size == 4


def test_runner_failures(tmp_path):
    with pytest.raises(ValueError, match="t_measure"):
        run_injections(tank_deck, tank_signal, 1e-16, F0_TANK, 1e-9, 1e-9, tmp_path)
    with pytest.raises(ValueError, match="charge"):
        run_injections(tank_deck, tank_signal, 0.0, F0_TANK, 1e-9, 1.8e-9, tmp_path)
    broken = lambda times, charge, output: tank_deck(times, charge, output, "xr tp0 tn0 nokit_resistor")  # noqa: E731
    with pytest.raises(SimulationError):
        run_injections(broken, tank_signal, 1e-16, F0_TANK, 1e-9, 1.8e-9, tmp_path, timeout=120)
    with pytest.raises(SimulationError):
        run_injections(tank_deck, tank_signal, 1e-16, F0_TANK, 1e-9, 1.8e-9, tmp_path, ngspice="nokit-ngspice")
    with pytest.raises(ValueError, match="v\\(bp"):
        run_injections(tank_deck, lambda copy: (f"v(bp{copy})", f"v(tn{copy})"), 1e-16, F0_TANK, 1e-9, 1.8e-9,
                       tmp_path, timeout=120)


# WORST ESTIMATE

@pytest.mark.parametrize("estimates, label", [
    ({"mid": -95.0, "peak_kvco": -90.0}, "peak_kvco"),
    ({"peak_kvco": -90.0, "mid": -95.0}, "peak_kvco"),
    ({"mid": -88.5, "peak_kvco": -91.0}, "mid"),
    ({"peak_kvco": -91.0, "mid": -88.5}, "mid"),
])
def test_worst_dbc(estimates, label):
    assert worst_dbc(estimates) == (label, estimates[label])


def test_worst_dbc_failures():
    with pytest.raises(ValueError):
        worst_dbc({})
    with pytest.raises(ValueError, match="mid"):
        worst_dbc({"mid": float("nan"), "peak_kvco": -90.0})

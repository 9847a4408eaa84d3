import math

import numpy as np
import pytest

from nincol import measure
from nincol.measure import (amplitude, cm_ratio, envelope, frequency, kvco, max_pair_voltage, pushing,
                            t90)

F0 = 61.3e9


def ragged_time(stop, steps_per_period=60, seed=1):
    # Uneven steps stand in for the simulator's own.
    rng = np.random.default_rng(seed)
    base = 1 / (F0 * steps_per_period)
    steps = base * rng.uniform(0.4, 1.2, int(2 * stop / base))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def tank(t, peak=0.9, offset=0.3):
    return offset + peak * np.sin(2 * np.pi * F0 * t + 0.4)


# FREQUENCY AND AMPLITUDE

def test_frequency():
    t = ragged_time(1e-9)
    assert frequency(t, tank(t)) == pytest.approx(F0, rel=2e-4)
    assert frequency(t, tank(t), t_from=0.8e-9) == pytest.approx(F0, rel=1e-3)


def test_frequency_follows_window():
    t = ragged_time(1e-9)
    chirp = np.where(t < 0.5e-9, np.sin(2 * np.pi * F0 * t), np.sin(2 * np.pi * F0 * (1.1 * t - 0.05e-9)))
    assert frequency(t, chirp, t_from=0.55e-9) == pytest.approx(1.1 * F0, rel=1e-3)


def test_frequency_needs_four_cycles():
    t = ragged_time(4.2 / F0)
    with pytest.raises(ValueError, match="cycles"):
        frequency(t, tank(t))
    t = ragged_time(5.5 / F0)
    assert frequency(t, tank(t)) == pytest.approx(F0, rel=1e-3)


@pytest.mark.parametrize("function", [frequency, amplitude])
def test_bad_inputs(function):
    t = ragged_time(1e-9)
    v = tank(t)
    with pytest.raises(ValueError):
        function([], [])
    with pytest.raises(ValueError):
        function(t, v[:-1])
    with pytest.raises(ValueError):
        function(t, np.where(t > 0.5e-9, np.nan, v))
    with pytest.raises(ValueError):
        function(t, np.full(t.size, 0.7))


def test_amplitude_is_half_peak_to_peak():
    t = ragged_time(1e-9, steps_per_period=200)
    assert amplitude(t, tank(t, 0.9, 1.4)) == pytest.approx(0.9, rel=2e-3)
    assert amplitude(t, tank(t, 0.45, -0.2)) == pytest.approx(0.45, rel=2e-3)


def test_amplitude_whole_cycles_only():
    # a large first half cycle would raise a partial-cycle average
    t = ragged_time(1e-9, steps_per_period=200)
    v = tank(t, 1.0, 0.0) * np.where(t < 0.2 / F0, 3.0, 1.0)
    assert amplitude(t, v) == pytest.approx(1.0, rel=2e-3)


# START-UP

def startup(t, t_edge, tau):
    grow = np.where(t > t_edge, 1 - np.exp(-(t - t_edge) / tau), 0.0)
    return grow * np.sin(2 * np.pi * F0 * t)


def test_envelope():
    t = ragged_time(2e-9, steps_per_period=200)
    times, values = envelope(t, startup(t, 0.2e-9, 0.3e-9))
    late = times > 0.5e-9
    expected = 1 - np.exp(-(times[late] - 0.2e-9) / 0.3e-9)
    assert np.allclose(values[late], expected, rtol=0.03)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("t_edge", [0.2e-9, 0.5e-9])
def test_t90(t_edge):
    tau = 0.3e-9
    t = ragged_time(4e-9, steps_per_period=100)
    v = startup(t, t_edge, tau)
    assert t90(t, v, t_edge, 3e-9) == pytest.approx(tau * math.log(10), abs=1.5 / F0)


def test_t90_waits_for_a_late_dip():
    t = ragged_time(4e-9, steps_per_period=100)
    v = startup(t, 0.2e-9, 0.1e-9) * np.where((t > 1.5e-9) & (t < 1.7e-9), 0.5, 1.0)
    assert t90(t, v, 0.2e-9, 3e-9) == pytest.approx(1.5e-9, abs=1.5 / F0)


def test_t90_failures():
    t = ragged_time(4e-9, steps_per_period=100)
    fading = startup(t, 0.2e-9, 0.1e-9) * np.where(t > 3.8e-9, 0.5, 1.0)
    with pytest.raises(ValueError, match="never"):
        t90(t, fading, 0.2e-9, 3e-9)
    with pytest.raises(ValueError):
        t90(t, startup(t, 0.2e-9, 0.1e-9), 0.2e-9, 3.95e-9)
    with pytest.raises(ValueError):
        t90(t, startup(t, 0.2e-9, 0.1e-9), 3e-9, 0.2e-9)


# COMMON MODE

def tank_pair(t, common):
    differential = 0.5 * np.sin(2 * np.pi * F0 * t)
    bias = 1.6 + 0.01 * t / t[-1]  # slow drift of the bias
    return bias + differential + common, bias - differential + common


def test_cm_ratio_ignores_even_harmonics():
    t = ragged_time(2e-9)
    vp, vn = tank_pair(t, 0.08 * np.sin(2 * np.pi * 2 * F0 * t + 0.3) + 0.02 * np.sin(2 * np.pi * 4 * F0 * t))
    assert cm_ratio(t, vp, vn) < 0.005


@pytest.mark.parametrize("ratio, multiple", [(0.1, 1.0), (0.3, 2.2), (0.05, 0.37), (0.2, 3.0)])
def test_cm_ratio_lines(ratio, multiple):
    t = ragged_time(2e-9)
    common = ratio * np.sin(2 * np.pi * multiple * F0 * t + 1.0)
    vp, vn = tank_pair(t, common)
    assert cm_ratio(t, vp, vn) == pytest.approx(ratio, rel=0.05)
    assert cm_ratio(t, vn, vp) == pytest.approx(ratio, rel=0.05)


def test_cm_ratio_takes_largest_line():
    t = ragged_time(2e-9)
    for first, second in [(0.05, 0.15), (0.15, 0.05)]:
        common = first * np.sin(2 * np.pi * F0 * t) + second * np.sin(2 * np.pi * 2.2 * F0 * t)
        vp, vn = tank_pair(t, common)
        assert cm_ratio(t, vp, vn) == pytest.approx(0.15, rel=0.05)


def test_cm_ratio_bad_inputs():
    t = ragged_time(2e-9)
    vp, vn = tank_pair(t, 0.0)
    with pytest.raises(ValueError):
        cm_ratio(t, vp, vn[:-1])
    with pytest.raises(ValueError):
        cm_ratio(t, vp, np.where(t > 1e-9, np.nan, vn))
    with pytest.raises(ValueError):
        cm_ratio(t[:100], vp[:100], vn[:100])


# DEVICE VOLTAGES

def devices_and_waves(worst_first):
    t = np.linspace(0, 1e-9, 400)
    swing = np.sin(2 * np.pi * F0 * t)
    waves = {
        "vcc": np.full(t.size, 1.8), "bp": 1.6 + 0.5 * swing, "bn": 1.6 - 0.5 * swing,
        "ep": 0.8 + 0.4 * swing, "en": 0.8 - 0.4 * swing, "tail": np.full(t.size, 0.3),
        "sw": np.full(t.size, 0.1), "code": np.full(t.size, 1.2),
    }
    devices = [
        ("xm_band0", "lv", {"d": "bp", "g": "code", "s": "sw", "b": "0"}),  # d-b peaks at 2.1 V
        ("xm_tail", "lv", {"d": "tail", "g": "code", "s": "gnd", "b": "gnd"}),
        ("xq_left", "hbt", {"c": "vcc", "b": "bp", "e": "ep"}),  # 1.0 + 0.4 V
        ("xq_right", "hbt", {"c": "gnd", "b": "en", "e": "vcc"}),  # -1.8 V must not count
        ("xq_worst", "hbt", {"c": "vcc", "b": "bn", "e": "tail"}),  # 1.5 V
    ]
    if not worst_first:
        devices = [devices[4], devices[1], devices[3], devices[2], devices[0]]
    return waves, devices


@pytest.mark.parametrize("worst_first", [True, False])
def test_max_pair_voltage(worst_first):
    waves, devices = devices_and_waves(worst_first)
    lv_max, lv_worst, vce_max, vce_worst = max_pair_voltage(waves, devices)
    assert lv_max == pytest.approx(2.1, abs=1e-3)
    assert lv_worst == ("xm_band0", "d-b")
    assert vce_max == pytest.approx(1.5)
    assert vce_worst == "xq_worst"


def test_max_pair_voltage_failures():
    waves, devices = devices_and_waves(True)
    with pytest.raises(ValueError, match="sw"):
        max_pair_voltage({k: v for k, v in waves.items() if k != "sw"}, devices)
    with pytest.raises(ValueError):
        max_pair_voltage(dict(waves, ep=waves["ep"][:-1]), devices)
    with pytest.raises(ValueError):
        max_pair_voltage(dict(waves, ep=np.full(waves["ep"].size, np.nan)), devices)
    with pytest.raises(ValueError):
        max_pair_voltage(waves, [("xq", "hbt", {"c": "vcc", "b": "bp"})])
    with pytest.raises(ValueError):
        max_pair_voltage(waves, [("xr", "res", {"a": "vcc", "b": "bp"})])
    with pytest.raises(ValueError):
        max_pair_voltage(waves, [])


# TUNING AND PUSHING

def test_kvco_and_pushing():
    middle, slope = kvco([0.0, 0.6, 1.2], [58e9, 61e9, 62.5e9])
    assert np.allclose(middle, [0.3, 0.9]) and np.allclose(slope, [5e9, 2.5e9])
    assert pushing(1.71, 61.0e9, 1.89, 61.09e9) == pytest.approx(0.5e9)
    assert pushing(1.71, 61.09e9, 1.89, 61.0e9) == pytest.approx(-0.5e9)
    with pytest.raises(ValueError):
        pushing(1.89, 61e9, 1.71, 61e9)
    with pytest.raises(ValueError):
        kvco([0.0, 0.6, 0.6], [58e9, 61e9, 62e9])


# BAND TABLE

def test_least_overlap_known_answer():
    spans = [(56.0, 60.0), (59.5, 62.5), (62.0, 66.0)]
    assert measure.least_overlap(spans, 57.0, 64.0) == pytest.approx(0.5)


def test_least_overlap_gap_is_negative_in_both_orders():
    spans = [(56.0, 60.0), (60.4, 63.0), (62.0, 66.0)]
    assert measure.least_overlap(spans, 57.0, 64.0) == pytest.approx(-0.4)
    assert measure.least_overlap(spans[::-1], 57.0, 64.0) == pytest.approx(-0.4)


def test_least_overlap_ignores_junctions_outside_the_window():
    spans = [(50.0, 52.0), (53.0, 60.0), (59.0, 66.0)]
    assert measure.least_overlap(spans, 57.0, 64.0) == pytest.approx(1.0)


def test_least_overlap_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.least_overlap([(56.0, 60.0)], 57.0, 64.0)
    with pytest.raises(ValueError):
        measure.least_overlap([(56.0, 60.0), (float("nan"), 62.0)], 57.0, 64.0)
    with pytest.raises(ValueError):
        measure.least_overlap([(40.0, 41.0), (41.5, 42.0)], 57.0, 64.0)


# CORE BASE-COLLECTOR VOLTAGE

CORE = ("xdut.xcore.xq1", "xdut.xcore.xq2")


def core_and_waves(first_peak, second_peak):
    t = np.linspace(0, 100e-12, 2001)
    devices = [
        ("xdut.xcore.xq1", "hbt", {"c": "vcc", "b": "bp", "e": "xdut.emp"}),
        ("xdut.xcore.xq2", "hbt", {"c": "vcc", "b": "bn", "e": "xdut.emn"}),
        ("xdut.xbuffer.xq1", "hbt", {"c": "lop", "b": "vcc", "e": "0"}),
    ]
    waves = {
        "vcc": np.full(t.size, 1.8),
        "bp": 1.0 + first_peak * np.sin(2 * np.pi * F0 * t),
        "bn": 1.0 - second_peak * np.sin(2 * np.pi * F0 * t),
        "lop": np.full(t.size, 0.2),  # 1.6 V forward, outside the core
        "xdut.emp": np.full(t.size, 0.2),
        "xdut.emn": np.full(t.size, 0.2),
    }
    return waves, devices


@pytest.mark.parametrize("first, second, device", [(1.2, 1.0, CORE[0]), (1.0, 1.2, CORE[1])])
def test_max_forward_vbc(first, second, device):
    waves, devices = core_and_waves(first, second)
    value, worst = measure.max_forward_vbc(waves, devices, CORE)
    assert value == pytest.approx(0.4, abs=2e-3)
    assert worst == device


def test_max_forward_vbc_keeps_sign():
    waves, devices = core_and_waves(0.5, 0.3)
    value, _ = measure.max_forward_vbc(waves, devices, CORE)
    assert value == pytest.approx(-0.3, abs=2e-3)


def test_max_forward_vbc_failures():
    waves, devices = core_and_waves(1.2, 1.0)
    with pytest.raises(ValueError, match="xq3"):
        measure.max_forward_vbc(waves, devices, ("xdut.xcore.xq3",))
    with pytest.raises(ValueError):
        measure.max_forward_vbc(waves, devices, ())
    missing = {node: wave for node, wave in waves.items() if node != "bn"}
    with pytest.raises(ValueError, match="bn"):
        measure.max_forward_vbc(missing, devices, CORE)
    garbled = dict(waves, bp=np.where(np.arange(waves["bp"].size) == 7, np.nan, waves["bp"]))
    with pytest.raises(ValueError, match="NaN"):
        measure.max_forward_vbc(garbled, devices, CORE)
    short = dict(waves, vcc=waves["vcc"][:-1])
    with pytest.raises(ValueError, match="length"):
        measure.max_forward_vbc(short, devices, CORE)


# TUNING SLOPE AND SHIFT

KVCO_VTUNE = (0.0, 0.3, 0.55, 0.65, 0.9, 1.2)


def tuning(slopes_ghz_per_v, start=58e9):
    steps = np.diff(KVCO_VTUNE) * np.asarray(slopes_ghz_per_v) * 1e9
    return start + np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("slopes, peak, vtune", [
    ((9.0, 2.0, 1.0, 0.5, 0.4), 9e9, 0.15),
    ((0.4, 0.5, 1.0, 2.0, 9.0), 9e9, 1.05),
    ((-0.4, -0.5, -1.0, -2.0, -9.0), -9e9, 1.05),
    ((1.0, 2.0, 4.0, 3.0, 1.0), 4e9, 0.6),
])
def test_peak_kvco(slopes, peak, vtune):
    kvco_peak, vtune_peak = measure.peak_kvco(KVCO_VTUNE, tuning(slopes))
    assert kvco_peak == pytest.approx(peak, rel=1e-9)
    assert vtune_peak == pytest.approx(vtune, abs=1e-12)


def test_peak_kvco_failures():
    curve = tuning((9.0, 2.0, 1.0, 0.5, 0.4))
    with pytest.raises(ValueError):
        measure.peak_kvco(KVCO_VTUNE[::-1], curve)
    with pytest.raises(ValueError):
        measure.peak_kvco(KVCO_VTUNE, curve[:-1])
    with pytest.raises(ValueError):
        measure.peak_kvco(KVCO_VTUNE, np.where(np.arange(curve.size) == 2, np.nan, curve))


ENDS = (0.0, 1.2)


@pytest.mark.parametrize("reading, down, up", [
    ({0.0: 57.3, 0.6: 61.0, 1.2: 65.2}, 0.7, 0.2),
    ({0.0: 58.4, 0.6: 61.0, 1.2: 64.1}, 0.9, 0.4),
    ({0.0: 57.0, 1.2: 64.5}, 1.0, 0.0),
    ({0.0: 58.3, 1.2: 65.6}, 0.0, 0.6),
    ({0.0: 58.0, 1.2: 65.0}, 0.0, 0.0),
])
def test_one_sided_shift(reading, down, up):
    reference = {0.0: 58.0, 1.2: 65.0}
    assert measure.one_sided_shift(reference, reading, ENDS) == pytest.approx((down, up), abs=1e-12)
    assert measure.one_sided_shift(reference, reading, ENDS[::-1]) == pytest.approx((down, up), abs=1e-12)


def test_one_sided_shift_failures():
    reference = {0.0: 58.0, 1.2: 65.0}
    with pytest.raises(ValueError, match="1.2"):
        measure.one_sided_shift(reference, {0.0: 57.3, 0.6: 61.0}, ENDS)
    with pytest.raises(ValueError, match="reference"):
        measure.one_sided_shift({1.2: 65.0}, {0.0: 57.3, 1.2: 65.2}, ENDS)
    with pytest.raises(ValueError):
        measure.one_sided_shift(reference, {0.0: float("nan"), 1.2: 65.2}, ENDS)
    with pytest.raises(ValueError):
        measure.one_sided_shift(reference, reference, ())


# SPANS AND CENTRES

def test_code_spans_known_answer():
    table = {0: {0.0: 55.0, 1.2: 61.0}, 1: {0.0: 62.8, 0.6: 60.0, 1.2: 56.2}}
    spans = measure.code_spans(table, 1.2)
    assert spans[0] == pytest.approx((55.0, 61.0, 6.0, 58.0, 5.0))
    assert spans[1] == pytest.approx((56.2, 62.8, 6.6, 59.5, 5.5))


def test_code_spans_failures():
    with pytest.raises(ValueError, match="code 1"):
        measure.code_spans({0: {0.0: 55.0, 1.2: 61.0}, 1: {0.0: 56.0}}, 1.2)
    with pytest.raises(ValueError, match="code 1"):
        measure.code_spans({0: {0.0: 55.0, 1.2: 61.0}, 1: {0.0: 56.0, 1.2: float("nan")}}, 1.2)
    with pytest.raises(ValueError):
        measure.code_spans({0: {0.0: 55.0, 1.2: 61.0}}, 1.2)
    with pytest.raises(ValueError):
        measure.code_spans({0: {0.0: 55.0, 1.2: 61.0}, 1: {0.0: 56.0, 1.2: 62.0}}, 0.0)


def spans_of(centres):
    return {code: measure.CodeSpan(centre - 3.0, centre + 3.0, 6.0, centre, 5.0) for code, centre in centres.items()}


@pytest.mark.parametrize("centres", [
    {0: 58.0, 1: 59.0, 2: 60.5, 3: 61.0},
    {3: 58.0, 2: 59.0, 1: 60.5, 0: 61.0},
    {0: 61.0, 1: 58.0, 2: 60.5, 3: 59.0},
])
def test_largest_centre_step(centres):
    assert measure.largest_centre_step(spans_of(centres)) == pytest.approx(1.5)


@pytest.mark.parametrize("centres, code, distance", [
    ({0: 60.0, 1: 61.5, 2: 62.5, 3: 64.0}, 1, 0.5),
    ({3: 60.0, 2: 61.5, 1: 62.5, 0: 64.0}, 1, 0.5),
    ({0: 60.0, 1: 61.2, 2: 62.3, 3: 64.0}, 2, 0.3),
    ({0: 64.0, 1: 62.3, 2: 61.2, 3: 60.0}, 1, 0.3),
])
def test_nearest_centre(centres, code, distance):
    found, away = measure.nearest_centre(spans_of(centres), 62.0)
    assert found == code
    assert away == pytest.approx(distance)


def test_centre_failures():
    with pytest.raises(ValueError):
        measure.largest_centre_step(spans_of({0: 60.0}))
    with pytest.raises(ValueError):
        measure.nearest_centre({}, 62.0)


# WORST OF SEVERAL READINGS

@pytest.mark.parametrize("values, highest, key", [
    ({(0, 1.71): 59.4, (85, 1.89): 60.2}, True, (85, 1.89)),
    ({(85, 1.89): 60.2, (0, 1.71): 59.4}, True, (85, 1.89)),
    ({(0, 1.71): 59.4, (85, 1.89): 60.2}, False, (0, 1.71)),
    ({(85, 1.89): 60.2, (0, 1.71): 59.4}, False, (0, 1.71)),
])
def test_worst(values, highest, key):
    assert measure.worst(values, highest) == (key, values[key])


def test_worst_takes_the_first_on_a_tie():
    assert measure.worst({"a": 1.0, "b": 1.0}, True) == ("a", 1.0)
    assert measure.worst({"b": 1.0, "a": 1.0}, False) == ("b", 1.0)


def test_worst_failures():
    with pytest.raises(ValueError):
        measure.worst({}, True)
    with pytest.raises(ValueError, match="85"):
        measure.worst({(0, 1.71): 0.95, (85, 1.71): float("nan")}, False)


# FIGURE OF MERIT

def test_figure_of_merit_known_answer():
    # -90 dBc/Hz at 1 MHz from 62 GHz with 10 mW: -90 - 95.85 + 10
    assert measure.figure_of_merit(-90.0, 62e9, 10e-3, 1e6) == pytest.approx(-175.848, abs=1e-3)


def test_figure_of_merit_catches_a_factor_of_two():
    base = measure.figure_of_merit(-90.0, 62e9, 10e-3, 1e6)
    assert measure.figure_of_merit(-90.0, 62e9, 20e-3, 1e6) - base == pytest.approx(3.0103, abs=1e-4)
    assert measure.figure_of_merit(-90.0, 124e9, 10e-3, 1e6) - base == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("arguments", [(float("nan"), 62e9, 10e-3, 1e6), (-90.0, 62e9, 0.0, 1e6),
                                       (-90.0, -62e9, 10e-3, 1e6), (-90.0, 62e9, 10e-3, 0.0),
                                       (-90.0, 1e5, 10e-3, 1e6)])
def test_figure_of_merit_refuses_garbled_inputs(arguments):
    with pytest.raises(ValueError):
        measure.figure_of_merit(*arguments)


def test_mean_power_known_answer():
    t = np.linspace(0.0, 1e-9, 101)
    supply = np.full_like(t, 1.8)
    current = -0.02 - 0.002 * np.sin(2 * np.pi * 10e9 * t)
    assert measure.mean_power(t, supply, current, 0.0, 1e-9) == pytest.approx(0.036, rel=1e-3)
    assert measure.mean_power(t, supply, -current, 0.0, 1e-9) == pytest.approx(-0.036, rel=1e-3)


def test_mean_power_refuses_an_empty_window():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.ones_like(t), np.ones_like(t), 2e-9, 3e-9)

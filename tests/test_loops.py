import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

from loops import (Loop, complex_columns, least_margin, longest, margins, probed_cell, return_ratio,  # noqa: E402
                   settling, shunt_ratio, worst_crossing)


# PROBE INJECTIONS

def injections(gain, output=100.0, load=1000.0):
    # VCVS of -gain on the input, through its output resistance into the probe, the input a resistor to ground
    vb = -1 / (gain + 1 + output / load)
    va_voltage = vb + 1
    iv_voltage = vb / load
    node = 1 / (1 / load + (gain + 1) / output)
    iv_current = -(gain + 1) * node / output
    return va_voltage, iv_voltage, iv_current


def test_return_ratio_known_loop():
    assert return_ratio(*injections(10.0)) == pytest.approx(10 * 1000 / 1100, rel=1e-9)
    assert return_ratio(*injections(10.0, output=1000.0)) == pytest.approx(5.0, rel=1e-9)


def test_return_ratio_sign_of_positive_feedback():
    assert return_ratio(*injections(-0.5)) == pytest.approx(-0.5 * 1000 / 1100, rel=1e-9)


def test_shunt_ratio_is_follower_over_rest():
    for follower, rest in ((2e-3, 1e-3), (1e-3, 2e-3)):
        iv_current = -follower / (follower + rest)
        assert shunt_ratio(iv_current) == pytest.approx(follower / rest, rel=1e-12)


# MARGINS

FREQUENCY = np.logspace(0, 8, 1601)


def poles(gain, *corners):
    s = 1j * FREQUENCY
    result = gain * np.ones_like(s)
    for corner in corners:
        result = result / (1 + s / corner)
    return result


def test_one_pole_margin():
    dc, crossings, gain_margin = margins(FREQUENCY, poles(100.0, 1e3))
    assert dc.real == pytest.approx(100.0, rel=1e-5)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(1e3 * np.sqrt(100**2 - 1), rel=1e-3)
    assert crossings[0][1] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.05)
    assert gain_margin == np.inf


def test_three_pole_margins():
    _, crossings, gain_margin = margins(FREQUENCY, poles(4.0, 1e4, 1e4, 1e4))
    ratio = np.sqrt(4 ** (2 / 3) - 1)
    assert crossings[0][0] == pytest.approx(1e4 * ratio, rel=1e-3)
    assert crossings[0][1] == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=0.1)
    assert gain_margin == pytest.approx(20 * np.log10(8 / 4), abs=0.01)


def test_positive_feedback_under_one():
    dc, crossings, gain_margin = margins(FREQUENCY, poles(-0.2, 1e3))
    assert dc.real == pytest.approx(-0.2)
    assert crossings == []
    assert gain_margin == pytest.approx(20 * np.log10(5), abs=0.01)


def test_worst_crossing_either_order():
    crossings = [(1e6, 60.0), (1e7, 40.0)]
    assert worst_crossing(crossings) == (1e7, 40.0)
    assert worst_crossing(crossings[::-1]) == (1e7, 40.0)
    assert worst_crossing([]) is None


def test_least_margin_either_order():
    readings = [(0.0, 2.0, (1e7, 70.0), np.inf), (1.2, 3.0, (2e7, 50.0), np.inf), (0.6, 0.5, None, 12.0)]
    for order in (readings, readings[::-1]):
        assert least_margin(order)[0] == 1.2
    loose = [(0.0, -0.1, None, 20.0), (1.2, -0.3, None, 10.5)]
    assert least_margin(loose)[0] == 1.2
    assert least_margin(loose[::-1])[0] == 1.2


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:1], poles(2.0, 1e3)[:1]),
    (FREQUENCY, poles(2.0, 1e3)[:-1]),
    (FREQUENCY[::-1], poles(2.0, 1e3)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, poles(2.0, 1e3))),
])
def test_margins_refuse_bad_sweeps(frequency, gain):
    with pytest.raises(ValueError):
        margins(frequency, gain)


# SETTLING

TIME = np.linspace(0, 400e-9, 40001)
START = 100e-9


def exponential(step, tau=10e-9, overshoot=0.0):
    after = np.clip(TIME - START, 0, None)
    response = np.where(TIME < START, 0.0, 1 - np.exp(-after / tau) + overshoot * np.exp(-after / tau))
    return 0.5 + step * response


def test_settling_of_exponential_either_sign():
    for step in (2e-3, -2e-3):
        time, measured, overshoot = settling(TIME, exponential(step), START, 400e-9)
        assert time == pytest.approx(10e-9 * np.log(100), abs=0.05e-9)
        assert measured == pytest.approx(step, rel=1e-6)
        assert overshoot == pytest.approx(0.0, abs=1e-9)


def test_settling_after_overshoot():
    time, _, overshoot = settling(TIME, exponential(1e-3, overshoot=1.3), START, 400e-9)
    assert overshoot == pytest.approx(0.3, rel=1e-3)
    assert time == pytest.approx(10e-9 * np.log(30), abs=0.05e-9)


def test_longest_settling_either_order():
    settled = [((20e-9, 1e-3, 0.0), 0.0), ((70e-9, 1e-3, 0.1), 0.3)]
    assert longest(settled)[1] == 0.3
    assert longest(settled[::-1])[1] == 0.3


def test_settling_refuses_moving_or_flat_or_short():
    ramp = 0.5 + 1e-3 * np.clip(TIME - START, 0, None) / 100e-9
    with pytest.raises(ValueError, match="moving"):
        settling(TIME, ramp, START, 400e-9)
    with pytest.raises(ValueError, match="no step"):
        settling(TIME, np.full(TIME.shape, 0.5), START, 400e-9)
    with pytest.raises(ValueError):
        settling(TIME, exponential(1e-3), START, 500e-9)
    with pytest.raises(ValueError):
        settling(TIME, np.where(TIME > 300e-9, np.nan, exponential(1e-3)), START, 400e-9)


# NETLIST

CELL = """.subckt cell vcc gnd out
xmob ob gb vb vb sg13_lv_pmos w=80u l=2u ng=16        ; twice the replica
xmpb gb gb sb sb sg13_lv_pmos w=40u l=2u ng=8
.ends cell
"""


def test_probe_moves_source_and_bulk():
    text = probed_cell(CELL, [Loop("vb", "vb", "cell", "xmob", (2, 3), "shunt", "xdut.vb", -1e-5)])
    lines = text.splitlines()
    assert lines[1].split()[:5] == ["xmob", "ob", "gb", "loop_vb", "loop_vb"]
    assert lines[2] == "vloop_vb loop_vb vb dc 0 ac 0"
    assert lines[3] == "iloop_vb 0 vb dc 0 ac 0"


def test_probe_refuses_missing_instance_or_split_terminals():
    with pytest.raises(SystemExit):
        probed_cell(CELL, [Loop("x", "x", "cell", "xmissing", (0,), "return", "n", 1e-6)])
    with pytest.raises(SystemExit):
        probed_cell(CELL, [Loop("x", "x", "cell", "xmob", (1, 2), "shunt", "n", 1e-6)])


# WRDATA

def test_garbled_injection_file_fails(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency a_re a_im i_re i_im\n 1e2 1 0 -0.5 0\n 1e3 1 0 -0.5 0\n")
    frequency, va, iv = complex_columns(good)
    assert va[0] == 1 and iv[1] == -0.5
    short = tmp_path / "short.dat"
    short.write_text(" frequency a_re a_im i_re\n 1e2 1 0 -0.5\n")
    with pytest.raises(ValueError):
        complex_columns(short)
    with pytest.raises(ValueError):
        complex_columns(tmp_path / "missing.dat")


def test_settling_between_coarse_samples():
    coarse = np.arange(0, 400e-9, 5e-9)
    rising = np.where(coarse < START, 0.0, 1 - np.exp(-np.clip(coarse - START, 0, None) / 10e-9))
    time, _, _ = settling(coarse, rising, START, 400e-9)
    assert time == pytest.approx(10e-9 * np.log(100), abs=0.5e-9)

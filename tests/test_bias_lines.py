import math
import shutil
from pathlib import Path

import pytest

from nincol import pn
from nincol.phase_noise import BOLTZMANN, fm_noise_dbc, line_sensitivity, read_line_noise, worst_dbc
from nincol.sim import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
KELVIN = 300.15  # ngspice default of 27 C

# A 10 kohm line with its pole at the offset, so that the density there is half of 4kTR and
# the impedance a factor of sqrt(2) under its DC value.
R_LINE = 10e3
C_LINE = 1 / (2 * math.pi * 1e6 * R_LINE)
RC_DECK = f"""* RC line for the bias-line noise known answer
r1 line 0 {R_LINE:g}
c1 line 0 {C_LINE:.6e}
iline 0 line dc 0 ac 1
.temp 27
.control
set wr_singlescale
set wr_vecnames
noise v(line) iline lin 2 1 1e6
setplot noise1
wrdata line.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


# SENSITIVITY AND FM

def test_known_fm_answer():
    # 1 GHz/V on 10 nV/sqrt(Hz) is 10 Hz/sqrt(Hz) of FM, L = 100 / (2 * 1e12) at 1 MHz
    sensitivity = line_sensitivity(62.02e9, 62.0e9, 0.02)
    assert sensitivity == pytest.approx(1e9, rel=1e-9)
    impedance, density = read_line_noise(CASES / "noise_line_ok.dat", 1e6, 1.0)
    assert impedance == pytest.approx(500.0, rel=1e-9)
    assert density == pytest.approx(1e-16, rel=1e-9)
    assert fm_noise_dbc(sensitivity, density, 1e6) == pytest.approx(-103.0103, abs=1e-3)


def test_factor_of_two_and_sign():
    base = fm_noise_dbc(line_sensitivity(62.02e9, 62.0e9, 0.02), 1e-16, 1e6)
    assert fm_noise_dbc(line_sensitivity(62.04e9, 62.0e9, 0.02), 1e-16, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert fm_noise_dbc(line_sensitivity(62.02e9, 62.0e9, 0.04), 1e-16, 1e6) - base == pytest.approx(-6.0206, abs=1e-3)
    assert line_sensitivity(62.0e9, 62.02e9, 0.02) == pytest.approx(-1e9, rel=1e-9)
    assert line_sensitivity(61.98e9, 62.0e9, 0.02) == pytest.approx(-1e9, rel=1e-9)


def test_sensitivity_failures():
    with pytest.raises(ValueError):
        line_sensitivity(62e9, 62e9, 0.0)
    with pytest.raises(ValueError):
        line_sensitivity(float("nan"), 62e9, 0.01)
    with pytest.raises(ValueError):
        line_sensitivity(62e9, -62e9, 0.01)
    with pytest.raises(ValueError):
        fm_noise_dbc(line_sensitivity(62e9, 62e9, 0.01), 1e-16, 1e6)


def test_tail_is_read_against_the_base_tap():
    assert pn.line_output("tail") == "v(xdut.tail,xdut.xtank.cm)"
    assert pn.line_output("vcas") == "v(xdut.vcas)"
    assert set(pn.LINES) == {"tail", "vb", "vbank", "vcas"}


# NOISE FILES

@pytest.mark.parametrize("case, match", [
    ("noise_line_one_row.dat", "frequencies"),
    ("noise_line_wrong_offset.dat", "asked for"),
    ("noise_line_swapped.dat", "asked for"),
    ("noise_line_ragged.dat", "fields"),
    ("noise_line_nan.dat", "non-finite"),
    ("noise_line_text.dat", "non-numeric"),
    ("noise_line_no_output.dat", "onoise_spectrum"),
    ("noise_line_transient.dat", "not a .noise output"),
    ("noise_line_zero.dat", "zero or negative"),
    ("noise_line_open.dat", "not connected"),
    ("noise_line_empty.dat", "empty"),
    ("noise_line_missing.dat", "no such"),
])
def test_bad_noise_file(case, match):
    with pytest.raises(ValueError, match=match):
        read_line_noise(CASES / case, 1e6, 1.0)


def test_rc_line_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the bias-line noise known answer"
    run_ngspice(RC_DECK, tmp_path, "line", timeout=60)
    impedance, density = read_line_noise(tmp_path / "line.dat", 1e6, 1.0)
    assert impedance == pytest.approx(R_LINE, rel=1e-3)
    assert density == pytest.approx(2 * BOLTZMANN * KELVIN * R_LINE, rel=1e-3)


# LARGEST SHARE

@pytest.mark.parametrize("shares, label", [
    ({"tail_mid": -3.0, "vvarhigh_mid": -12.5, "tail_peak_kvco": -4.0}, "tail_mid"),
    ({"tail_peak_kvco": -4.0, "vvarhigh_mid": -12.5, "tail_mid": -3.0}, "tail_mid"),
    ({"tail_mid": -9.0, "vvarhigh_peak_kvco": -7.5}, "vvarhigh_peak_kvco"),
    ({"vvarhigh_peak_kvco": -7.5, "tail_mid": -9.0}, "vvarhigh_peak_kvco"),
])
def test_largest_share(shares, label):
    assert worst_dbc(shares) == (label, shares[label])


# INJECTED COPIES

def test_injection_copies_keep_their_own_nodes():
    class Bench:
        def deck(self, title, body, header=None):
            return f"{title}\n{pn.DUT}\n{body}\n.end\n"

    deck = pn.injection_deck(Bench(), 3, 0.6, None, [5.0e-10, 5.1e-10], 1e-15, "out.txt")
    lines = deck.splitlines()
    instances = [line.split() for line in lines if line[:1] in "xv" and not line.startswith("vvt ")]
    assert [words[0] for words in instances if words[0].startswith("xdut")] == ["xdut", "xdut_1", "xdut_2"]
    for copy in ("_1", "_2"):
        nodes = {word for words in instances if words[0].endswith(copy) for word in words[1:] if "=" not in word}
        assert {"bp" + copy, "bn" + copy, "vcc" + copy, "vt" + copy} <= nodes
        assert not {node for node in nodes if node not in ("0", "0.6", "nincol", "harness") and not node.endswith(copy)}
    injections = [line for line in lines if line.startswith("binj")]
    assert [line.split()[:3] for line in injections] == [["binj_1", "bn_1", "bp_1"], ["binj_2", "bn_2", "bp_2"]]
    assert "5.000000000e-10" in injections[0] and "5.100000000e-10" in injections[1]
    assert pn.injection_signal(0) == ("v(bp)", "v(bn)")
    assert pn.injection_signal(2) == ("v(bp_2)", "v(bn_2)")
    assert "wrdata out.txt v(bp) v(bn) v(bp_1) v(bn_1) v(bp_2) v(bn_2)" in lines

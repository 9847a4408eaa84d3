import math

import numpy as np
import pytest

from nincol.routes import (LAYERS, Segment, check_segments, coupling, filament_mutual, mutual_inductance,
                           resistance, resistance_tc1, self_inductance, skin_depth, subcircuit)


def bar(name="bar", a="a", b="b", start=(0.0, 0.0), stop=(14.3, 0.0), width=2.0, layer="TopMetal1"):
    return Segment(name, a, b, *start, *stop, width, layer)


# INDUCTANCE

@pytest.mark.parametrize("length", [100.0, 400.0])
def test_long_bar_limit(length):
    # Grover, Inductance Calculations, the straight bar of rectangular section, for l >> w + t
    side = 2.0 + 2.0
    grover = 2e-7 * length * 1e-6 * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)
    assert self_inductance(bar(stop=(length, 0.0))) == pytest.approx(grover, rel=1e-3)


@pytest.mark.parametrize("length, distance", [(10.0, 1.0), (14.3, 0.894), (50.0, 20.0)])
def test_equal_filaments(length, distance):
    # Grover, Inductance Calculations, two equal parallel filaments
    ratio = length / distance
    grover = 2e-7 * length * 1e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2)
                                     + 1 / ratio)
    assert filament_mutual((0.0, length), (0.0, length), distance) == pytest.approx(grover, rel=1e-12)


def test_unequal_filaments_against_neumann_integral():
    span1, span2, distance, steps = (0.0, 10.0), (3.0, 17.0), 1.5, 500
    step1, step2 = (span1[1] - span1[0]) / steps, (span2[1] - span2[0]) / steps
    total = 0.0
    for i in range(steps):
        x1 = span1[0] + (i + 0.5) * step1
        for j in range(steps):
            x2 = span2[0] + (j + 0.5) * step2
            total += 1 / math.hypot(x1 - x2, distance)
    neumann = 1e-7 * 1e-6 * total * step1 * step2
    assert filament_mutual(span1, span2, distance) == pytest.approx(neumann, rel=1e-4)
    assert filament_mutual(span2, span1, distance) == pytest.approx(neumann, rel=1e-4)


def test_rule_of_thumb_and_factor_of_two():
    inductance = self_inductance(bar())
    assert inductance == pytest.approx(7.2e-12, rel=0.02)
    assert 2 * inductance != pytest.approx(7.2e-12, rel=0.02)
    assert inductance / 2 != pytest.approx(7.2e-12, rel=0.02)


def test_split_bar_keeps_its_inductance():
    whole = bar(stop=(14.3, 0.0))
    left, right = bar("left", stop=(5.0, 0.0)), bar("right", start=(5.0, 0.0), stop=(14.3, 0.0))
    parts = self_inductance(left) + self_inductance(right) + 2 * mutual_inductance(left, right)
    assert parts == pytest.approx(self_inductance(whole), rel=1e-9)


def test_mutual_sign_and_symmetry():
    first = bar("first", stop=(10.0, 0.0))
    second = bar("second", start=(2.0, 4.0), stop=(16.0, 4.0), width=1.0, layer="Metal5")
    swapped = second._replace(x0=second.x1, x1=second.x0)
    forward = mutual_inductance(first, second)
    assert forward > 0
    assert mutual_inductance(first, swapped) == -forward
    assert mutual_inductance(second, first) == pytest.approx(forward, rel=1e-12)
    assert mutual_inductance(swapped, first) == pytest.approx(-forward, rel=1e-12)


def test_perpendicular_segments_do_not_couple():
    assert mutual_inductance(bar(), bar("down", stop=(0.0, -14.3))) == 0.0


def test_stacked_bars_use_the_vertical_distance():
    top = bar()
    below = bar("below", layer="Metal5")
    height = LAYERS["TopMetal1"].bottom + 1.0 - (LAYERS["Metal5"].bottom + 0.245)
    assert height == pytest.approx(2.095)
    assert mutual_inductance(top, below) == pytest.approx(filament_mutual((0.0, 14.3), (0.0, 14.3), height))


# RESISTANCE

def test_dc_resistance():
    assert resistance(bar(), 0) == pytest.approx(0.018 * 14.3 / 2.0, rel=1e-12)
    assert resistance(bar(layer="Metal1", width=0.5), 0) == pytest.approx(0.110 * 14.3 / 0.5, rel=1e-12)


def test_skin_effect_at_62_ghz():
    # TopMetal1 at 3.6 uohm cm: a skin depth of 0.3835 um, so 2.480 um2 of the 2 by 2 um section conduct.
    assert skin_depth(LAYERS["TopMetal1"].resistivity, 62e9) == pytest.approx(0.3835e-6, rel=1e-3)
    assert resistance(bar()) == pytest.approx(0.036 * 14.3 / 2.480, rel=1e-3)
    assert 2 * resistance(bar()) != pytest.approx(0.036 * 14.3 / 2.480, rel=1e-3)


def test_resistance_never_below_dc():
    thin = bar(layer="Metal5", width=4.0)
    assert resistance(thin) == resistance(thin, 0)
    assert resistance(bar(), 1e6) == pytest.approx(resistance(bar(), 0), rel=1e-12)
    assert resistance(bar()) > resistance(bar(), 0)


def test_resistance_tc1(monkeypatch):
    assert resistance_tc1(bar(), 0) == 3.7e-3
    assert resistance_tc1(bar(layer="Metal5")) == 3.5e-3
    cold = resistance(bar())
    metal = LAYERS["TopMetal1"]
    monkeypatch.setitem(LAYERS, "TopMetal1", metal._replace(sheet_resistance=metal.sheet_resistance * (1 + metal.tc1)))
    slope = resistance(bar()) / cold - 1
    assert resistance_tc1(bar()) == pytest.approx(slope, rel=2e-3)
    assert 0.5 * metal.tc1 < slope < metal.tc1


# SPICE SUBCIRCUIT

def mirrored_pair(reverse=False):
    p = bar("basep", "bp", "qbp", start=(-2.0, 0.0), stop=(-2.0, -14.3))
    n = bar("basen", "bn", "qbn", start=(2.0, 0.0), stop=(2.0, -14.3))
    if reverse:
        n = n._replace(a="qbn", b="bn", y0=n.y1, y1=n.y0)
    return [p, n]


def test_writer_lines():
    p, n = mirrored_pair()
    text = subcircuit("pair", ["bp", "bn", "qbp", "qbn"], [p, n], "mirrored base bars", folded=False)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by nincol/routes.py")
    assert "geometric mean" in lines[1]
    assert "* mirrored base bars" in lines
    assert ".subckt pair bp bn qbp qbn" in lines
    assert f"Rbasep bp basep_mid {resistance(p):.6e} tc1={resistance_tc1(p):.6e}" in lines
    assert f"Lbasep basep_mid qbp {self_inductance(p):.6e}" in lines
    assert f"Lbasen basen_mid qbn {self_inductance(n):.6e}" in lines
    k = coupling(p, n)
    assert k > 0.001
    assert f"Kbasep_basen Lbasep Lbasen {k:.6f}" in lines
    assert lines[-1] == ".ends pair"


def test_writer_sign_follows_direction():
    text = subcircuit("pair", ["bp", "bn", "qbp", "qbn"], mirrored_pair(reverse=True), folded=False)
    line = [line for line in text.splitlines() if line.startswith("K")]
    assert len(line) == 1
    assert line[0] == f"Kbasep_basen Lbasep Lbasen {coupling(*mirrored_pair(reverse=True)):.6f}"
    assert float(line[0].split()[-1]) < -0.001
    assert "Lbasen basen_mid bn" in text


def test_writer_leaves_out_weak_and_perpendicular_pairs():
    near = bar("near", "a", "b")
    across = bar("across", "b", "c", start=(14.3, 0.0), stop=(14.3, 10.0))
    far = bar("far", "d", "e", start=(0.0, 5000.0), stop=(14.3, 5000.0))
    text = subcircuit("spread", ["a", "c", "d", "e"], [near, across, far], folded=False)
    assert abs(coupling(near, far)) < 0.001
    assert not [line for line in text.splitlines() if line.startswith("K")]


def test_writer_is_repeatable():
    segments = mirrored_pair()
    assert subcircuit("pair", ["bp", "bn", "qbp", "qbn"], segments, "x") == \
        subcircuit("pair", ["bp", "bn", "qbp", "qbn"], list(segments), "x")


# GARBLED GEOMETRY

@pytest.mark.parametrize("fault, message", [
    (dict(x1=10.0, y1=3.0), "not axis-aligned"),
    (dict(x1=0.0), "zero length"),
    (dict(width=0.0), "width"),
    (dict(width=-2.0), "width"),
    (dict(layer="TopMetal3"), "unknown layer"),
    (dict(x0=math.nan), "finite"),
    (dict(width=math.nan), "finite"),
    (dict(y1=math.inf), "finite"),
    (dict(x1="14.3"), "finite"),
    (dict(b="a"), "both ends"),
    (dict(b="A"), "both ends"),
    (dict(a="b p"), "SPICE name"),
    (dict(b="q(1)"), "SPICE name"),
    (dict(a=""), "SPICE name"),
    (dict(a=None), "SPICE name"),
])
def test_garbled_segment(fault, message):
    segment = bar("strap")._replace(**fault)
    with pytest.raises(ValueError, match=f"'strap'.*{message}"):
        check_segments([segment])
    with pytest.raises(ValueError, match="'strap'"):
        subcircuit("route", ["a", "b"], [segment])


@pytest.mark.parametrize("name", ["strap", "STRAP"])
def test_duplicate_name(name):
    with pytest.raises(ValueError, match=f"'{name}': duplicate"):
        check_segments([bar("strap"), bar(name, "b", "c", start=(14.3, 0.0), stop=(20.0, 0.0))])


def test_bad_segment_name():
    with pytest.raises(ValueError, match="not a SPICE name"):
        check_segments([bar("strap.1")])


def test_tree_ends():
    strap = bar("strap")
    with pytest.raises(ValueError, match="port c meets no segment"):
        subcircuit("route", ["a", "b", "c"], [strap])
    with pytest.raises(ValueError, match="'strap': node b ends nowhere"):
        subcircuit("route", ["a"], [strap])
    with pytest.raises(ValueError, match="listed twice"):
        subcircuit("route", ["a", "b", "a"], [strap])
    with pytest.raises(ValueError, match="not a SPICE name"):
        subcircuit("route 1", ["a", "b"], [strap])
    with pytest.raises(ValueError, match="internal node strap_mid"):
        subcircuit("route", ["a", "strap_mid"], [strap._replace(b="strap_mid")], folded=False)
    with pytest.raises(ValueError, match="internal node b_tree"):
        subcircuit("route", ["a", "b", "b_tree"], [strap, bar("more", "b", "b_tree", start=(14.3, 0.0), stop=(20.0, 0.0))])


def test_overlapping_bars_fail():
    with pytest.raises(ValueError, match="'first' and 'second'.*overlap"):
        subcircuit("route", ["a", "b"], [bar("first"), bar("second")])


# FOLDED TREE
# Port impedances of a written subcircuit, each port loaded by 50 ohm to ground, from the nodal
# equations of its R, L and K lines

def port_impedances(text, frequency):
    lines = text.splitlines()
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
    resistors, inductors, couplings = [], {}, []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "RLK":
            continue
        if words[0][0] == "R":
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] == "L":
            inductors[words[0]] = (words[1], words[2], float(words[3]))
        else:
            couplings.append((words[1], words[2], float(words[3])))
    nodes = sorted({node for a, b, _ in resistors + list(inductors.values()) for node in (a, b)})
    index = {node: number for number, node in enumerate(nodes)}
    branch = {name: len(nodes) + number for number, name in enumerate(inductors)}
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(nodes) + len(inductors),) * 2, complex)
    for a, b, value in resistors:
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            matrix[index[x], index[y]] += sign / value
    for name, (a, b, value) in inductors.items():
        row = branch[name]
        matrix[index[a], row] += 1
        matrix[index[b], row] -= 1
        matrix[row, index[a]] += 1
        matrix[row, index[b]] -= 1
        matrix[row, row] -= 1j * omega * value
    for first, second, k in couplings:
        mutual = k * math.sqrt(inductors[first][2] * inductors[second][2])
        matrix[branch[first], branch[second]] -= 1j * omega * mutual
        matrix[branch[second], branch[first]] -= 1j * omega * mutual
    for port in ports:
        matrix[index[port], index[port]] += 1 / 50.0
    drive = np.zeros((len(matrix), len(ports)), complex)
    for column, port in enumerate(ports):
        drive[index[port], column] = 1
    return np.linalg.solve(matrix, drive)[[index[port] for port in ports]]


def looped_tree():
    """A coil port feeding a bar with three taps, two of them tied to one device port (a loop),
    and a collinear feed of two segments to a second device, beside a mirrored return."""
    return [
        bar("feed", "coil", "t1", start=(0.0, 0.0), stop=(0.0, -6.0), width=2.0),
        bar("bar0", "t1", "t0", start=(0.0, -6.0), stop=(-5.0, -6.0), width=2.0),
        bar("bar1", "t1", "t2", start=(0.0, -6.0), stop=(5.0, -6.0), width=2.0),
        bar("tap0", "t0", "q", start=(-5.0, -6.0), stop=(-5.0, -10.0), width=1.0, layer="Metal1"),
        bar("tap2", "t2", "q", start=(5.0, -6.0), stop=(5.0, -10.0), width=1.0, layer="Metal1"),
        bar("tapmid", "t1", "q", start=(0.0, -6.0), stop=(0.0, -10.0), width=1.0, layer="Metal1"),
        bar("lead0", "t2", "m", start=(5.0, -6.0), stop=(12.0, -6.0), width=1.0, layer="Metal5"),
        bar("lead1", "m", "cap", start=(12.0, -6.0), stop=(20.0, -6.0), width=1.0, layer="Metal5"),
        bar("ret", "gnd", "capb", start=(0.0, -2.0), stop=(20.0, -2.0), width=1.5, layer="Metal5"),
    ]


LOOPED_PORTS = ["coil", "gnd", "q", "cap", "capb"]


@pytest.mark.parametrize("frequency", [0.0, 62e9, 124e9, 186e9])
def test_folded_tree_has_the_port_impedances_of_its_segments(frequency):
    segments = looped_tree()
    folded = port_impedances(subcircuit("t", LOOPED_PORTS, segments), frequency)
    per_segment = port_impedances(subcircuit("t", LOOPED_PORTS, segments, folded=False), frequency)
    assert np.abs(folded - per_segment).max() <= 1e-6 * np.abs(per_segment).max()


def test_folded_tree_counts_ports_and_loops():
    text = subcircuit("t", LOOPED_PORTS, looped_tree())
    inductors = [line.split()[0] for line in text.splitlines() if line.startswith("L")]
    # Nets rooted at coil and gnd. The tree reaches q through the middle tap, so the outer taps close the loops.
    assert inductors == ["Lport_q", "Lport_cap", "Lport_capb", "Lloop_tap0", "Lloop_tap2"]
    assert len([line for line in text.splitlines() if line.startswith("R")]) == len(looped_tree())


@pytest.mark.parametrize("fault", ["double", "half", "sign"])
def test_folded_comparison_catches_a_wrong_value(fault):
    segments = looped_tree()
    text = subcircuit("t", LOOPED_PORTS, segments)
    lines = text.splitlines()
    if fault == "sign":
        number = next(n for n, line in enumerate(lines) if line.startswith("K") and abs(float(line.split()[3])) > 0.05)
        words = lines[number].split()
        lines[number] = " ".join(words[:3] + [f"{-float(words[3]):.9f}"])
    else:
        number = next(n for n, line in enumerate(lines) if line.startswith("Lport_cap "))
        words = lines[number].split()
        lines[number] = " ".join(words[:3] + [f"{float(words[3]) * (2 if fault == 'double' else 0.5):.9e}"])
    wrong = port_impedances("\n".join(lines), 62e9)
    right = port_impedances(subcircuit("t", LOOPED_PORTS, segments, folded=False), 62e9)
    assert np.abs(wrong - right).max() > 1e-3 * np.abs(right).max()


def test_folded_series_bar_is_the_whole_bar():
    # Grover's bar split in two is the bar: one inductor of the whole bar's L, and no coupling
    left = bar("left", "a", "m", stop=(5.0, 0.0))
    right = bar("right", "m", "c", start=(5.0, 0.0), stop=(14.3, 0.0))
    text = subcircuit("split", ["a", "c"], [left, right])
    inductors = [line.split() for line in text.splitlines() if line.startswith("L")]
    assert len(inductors) == 1 and inductors[0][:3] == ["Lport_c", "c", "c_tree"]
    assert float(inductors[0][3]) == pytest.approx(self_inductance(bar(stop=(14.3, 0.0))), rel=1e-8)
    assert not [line for line in text.splitlines() if line.startswith("K")]
    assert subcircuit("split", ["a", "c"], [left, right], inductance_scale=2.0).count(f"{2 * float(inductors[0][3]):.9e}") == 1


def test_folded_tree_refuses_an_island():
    strap = bar("strap")
    island = bar("island", "x", "y", start=(0.0, 50.0), stop=(10.0, 50.0))
    loop = bar("loop", "x", "y", start=(0.0, 60.0), stop=(10.0, 60.0))
    with pytest.raises(ValueError, match="reach no port"):
        subcircuit("route", ["a", "b"], [strap, island, loop])

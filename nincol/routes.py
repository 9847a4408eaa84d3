import math
import re
from collections import deque
from typing import NamedTuple

import numpy as np

MU0 = 4e-7 * math.pi  # H/m
FREQUENCY = 62e9
GMD_RATIO = 0.2235  # of w + t, for a rectangle
MIN_COUPLING = 0.001
SPICE_NAME = re.compile(r"[A-Za-z0-9_]+\Z")


class Metal(NamedTuple):
    thickness: float  # um
    bottom: float  # um above Activ
    sheet_resistance: float  # ohm/sq, typical
    tc1: float  # 1/K

    @property
    def resistivity(self):  # ohm m
        return self.sheet_resistance * self.thickness * 1e-6

    @property
    def middle(self):
        return self.bottom + 0.5 * self.thickness


# SG13G2 METAL STACK
# Sheet resistances and temperature coefficients are the typical values of the SG13G2 Process
# Specification, section 2.13, and thicknesses and isolator heights come from its section 2.16.
# The PDK's ITF stack for parasitic extraction gives the same thicknesses and sheet resistances.
LAYERS = {
    "Metal1": Metal(0.42, 0.64, 0.110, 3.4e-3),
    "Metal2": Metal(0.49, 1.60, 0.088, 3.5e-3),
    "Metal3": Metal(0.49, 2.63, 0.088, 3.5e-3),
    "Metal4": Metal(0.49, 3.66, 0.088, 3.5e-3),
    "Metal5": Metal(0.49, 4.69, 0.088, 3.5e-3),
    "TopMetal1": Metal(2.00, 6.03, 0.018, 3.7e-3),
    "TopMetal2": Metal(3.00, 10.83, 0.011, 3.8e-3),
}


class Segment(NamedTuple):
    name: str
    a: str
    b: str
    x0: float  # um, centreline
    y0: float
    x1: float
    y1: float
    width: float  # um
    layer: str

    @property
    def horizontal(self):
        return self.y0 == self.y1

    @property
    def length(self):
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def metal(self):
        return LAYERS[self.layer]

    @property
    def span(self):
        start, stop = (self.x0, self.x1) if self.horizontal else (self.y0, self.y1)
        return min(start, stop), max(start, stop)

    @property
    def direction(self):
        return 1 if self.x1 + self.y1 > self.x0 + self.y0 else -1

    @property
    def offset(self):
        return self.y0 if self.horizontal else self.x0


# VALIDATION

def check_segments(segments):
    segments = list(segments)
    seen = set()
    for segment in segments:
        if not isinstance(segment, Segment):
            raise ValueError(f"segment {segment!r}: not a Segment")
        label = f"segment {segment.name!r}"
        for text in (segment.name, segment.a, segment.b):
            if not isinstance(text, str) or not SPICE_NAME.match(text):
                raise ValueError(f"{label}: {text!r} is not a SPICE name (letters, digits, underscores)")
        if segment.name.lower() in seen:
            raise ValueError(f"{label}: duplicate name (SPICE ignores case)")
        seen.add(segment.name.lower())
        if segment.a.lower() == segment.b.lower():
            raise ValueError(f"{label}: both ends on node {segment.a}")
        if segment.layer not in LAYERS:
            raise ValueError(f"{label}: unknown layer {segment.layer!r}")
        numbers = (segment.x0, segment.y0, segment.x1, segment.y1, segment.width)
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in numbers):
            raise ValueError(f"{label}: coordinates and width must be finite numbers, got {numbers}")
        if segment.x0 == segment.x1 and segment.y0 == segment.y1:
            raise ValueError(f"{label}: zero length")
        if segment.x0 != segment.x1 and segment.y0 != segment.y1:
            raise ValueError(f"{label}: not axis-aligned")
        if segment.width <= 0:
            raise ValueError(f"{label}: width {segment.width} um")
    return segments


# INDUCTANCE

def _primitive(u, distance):
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def filament_mutual(span1, span2, distance):
    """Mutual inductance in H of parallel filaments along span1 and span2, distance apart (all in um)."""
    (a1, b1), (a2, b2) = span1, span2
    terms = (_primitive(b1 - a2, distance) - _primitive(b1 - b2, distance)
             - _primitive(a1 - a2, distance) + _primitive(a1 - b2, distance))
    return MU0 / (4 * math.pi) * terms * 1e-6


def gmd(segment):
    return GMD_RATIO * (segment.width + segment.metal.thickness)


def self_inductance(segment):
    return filament_mutual(segment.span, segment.span, gmd(segment))


def mutual_inductance(first, second):
    if first.horizontal != second.horizontal:
        return 0.0
    distance = math.hypot(first.offset - second.offset, first.metal.middle - second.metal.middle)

    # Bars nearer than their own GMD overlap (collinear ones have no distance at all), so the
    # distance is held at the larger GMD, which also keeps |k| below 1.
    distance = max(distance, gmd(first), gmd(second))
    return first.direction * second.direction * filament_mutual(first.span, second.span, distance)


def coupling(first, second):
    return mutual_inductance(first, second) / math.sqrt(self_inductance(first) * self_inductance(second))


# RESISTANCE

def skin_depth(resistivity, frequency):  # m
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def _skin(segment, frequency):
    """Conducting area (um2), skin depth (um) and the width and thickness of the idle core (um)."""
    width, thickness = segment.width, segment.metal.thickness
    if frequency <= 0:
        return width * thickness, 0.0, 0.0, 0.0
    depth = skin_depth(segment.metal.resistivity, frequency) * 1e6
    inner_width, inner_thickness = max(width - 2 * depth, 0.0), max(thickness - 2 * depth, 0.0)
    return width * thickness - inner_width * inner_thickness, depth, inner_width, inner_thickness


def resistance(segment, frequency=FREQUENCY):
    """Series resistance in ohm with the current in a shell one skin depth deep. Zero frequency gives DC."""
    area = _skin(segment, frequency)[0]
    return segment.metal.resistivity * 1e6 * segment.length / area


def resistance_tc1(segment, frequency=FREQUENCY):
    # The skin depth grows with the resistivity as the metal warms, so the shell's resistance
    # rises more slowly than the metal's own tc1.
    area, depth, inner_width, inner_thickness = _skin(segment, frequency)
    if inner_width * inner_thickness == 0:
        return segment.metal.tc1
    return segment.metal.tc1 * (1 - depth * (inner_width + inner_thickness) / area)


# SPICE SUBCIRCUIT

HEADER = (
    "* Generated by nincol/routes.py, never edited by hand.",
    "* L and M: exact mutual inductance of parallel filaments, each bar taken at its geometric mean",
    "* distance 0.2235 (w + t) (Grover, Inductance Calculations, the straight rectangular bar. Ruehli,",
    "* Inductance calculations in a complex integrated circuit environment, IBM J. Res. Dev., 1972).",
    f"* R: rho l / A with the current one skin depth deep at {FREQUENCY / 1e9:g} GHz, never below DC.",
)
FOLDED = (
    "* Each segment's R lies between its drawn ends. Its L and its couplings are folded into one",
    "* inductor in series with each port but the first of its net and one in series with each",
    "* segment that closes a loop, coupled so that L' = B^T L B, where L holds the segments' L and M",
    "* and column j of B the segments that the current of port or loop j flows through (+1 along a",
    "* segment, -1 against it). The port impedances are those of the segments at every frequency,",
    "* with fewer coupled currents than segments, which keeps the matrix factorisation small.",
)
MIN_FOLDED_COUPLING = 1e-6  # below this a folded coupling is left out, and the matrix is checked again


def _check_tree(name, ports, segments, suffixes):
    for label in [name, *ports]:
        if not isinstance(label, str) or not SPICE_NAME.match(label):
            raise ValueError(f"subcircuit {name!r}: {label!r} is not a SPICE name")
    if len({port.lower() for port in ports}) != len(ports):
        raise ValueError(f"subcircuit {name}: a port is listed twice")

    # Tree ends
    ends = {}
    for segment in segments:
        for node in (segment.a, segment.b):
            ends.setdefault(node.lower(), []).append(segment.name)
    lowered = {port.lower() for port in ports}
    for port in ports:
        if port.lower() not in ends:
            raise ValueError(f"subcircuit {name}: port {port} meets no segment")
    for node, names in ends.items():
        if len(names) == 1 and node not in lowered:
            raise ValueError(f"segment {names[0]!r}: node {node} ends nowhere (neither a port nor a junction)")
    for label in [segment.name for segment in segments] + list(ports):
        for suffix in suffixes:
            if (label + suffix).lower() in ends:
                raise ValueError(f"{label!r}: its internal node {label}{suffix} is taken")


def inductance_matrix(segments):
    """Self and mutual inductances in H of the segments, couplings under MIN_COUPLING left out."""
    matrix = np.diag([self_inductance(segment) for segment in segments])
    for index, first in enumerate(segments):
        for other in range(index + 1, len(segments)):
            second = segments[other]
            k = coupling(first, second)
            if abs(k) < MIN_COUPLING:
                continue
            if abs(k) >= 1:
                raise ValueError(f"segments {first.name!r} and {second.name!r}: coupling {k:.6f}, they overlap")
            matrix[index, other] = matrix[other, index] = k * math.sqrt(matrix[index, index] * matrix[other, other])
    return matrix


def current_paths(ports, segments):
    """Roots, and the columns of B: (label, {segment index: +1 or -1}) for each port but the root
    of its net, then for each segment that closes a loop.

    The root of a net is its first port in the order given. A spanning tree is grown from each
    root breadth first, and the segments left over close one loop each, their current returning
    through the tree.
    """
    neighbours = {}
    for index, segment in enumerate(segments):
        neighbours.setdefault(segment.a.lower(), []).append((index, segment.b.lower()))
        neighbours.setdefault(segment.b.lower(), []).append((index, segment.a.lower()))
    parent, roots = {}, []
    for port in ports:
        if port.lower() in parent:
            continue
        roots.append(port)
        parent[port.lower()] = None
        queue = deque([port.lower()])
        while queue:
            node = queue.popleft()
            for index, there in neighbours[node]:
                if there not in parent:
                    parent[there] = (node, index)
                    queue.append(there)
    if len(parent) != len(neighbours):
        island = sorted(set(neighbours) - set(parent))
        raise ValueError(f"nodes {', '.join(island)} reach no port")

    def to_root(node):
        path = {}
        while parent[node] is not None:
            up, index = parent[node]
            path[index] = 1 if segments[index].a.lower() == node else -1
            node = up
        return path

    columns = [(port, to_root(port.lower())) for port in ports if port not in roots]
    tree = {index for link in parent.values() if link is not None for index in [link[1]]}
    for index, segment in enumerate(segments):
        if index in tree:
            continue
        path = {index: 1}
        for step, sign in to_root(segment.b.lower()).items():
            path[step] = path.get(step, 0) + sign
        for step, sign in to_root(segment.a.lower()).items():
            path[step] = path.get(step, 0) - sign
        columns.append((segment.name, {step: sign for step, sign in path.items() if sign}))
    return roots, columns


def _segment_lines(segments, scale):
    return [f"* {segment.name}: {segment.layer} {segment.width:.3f} by {segment.length:.3f} um, "
            f"DC {resistance(segment, 0):.6e} ohm, {self_inductance(segment) * scale * 1e12:.4f} pH"
            for segment in segments]


def subcircuit(name, ports, segments, comment="", inductance_scale=1.0, folded=True):
    """The route tree as a SPICE subcircuit, folded (see FOLDED) or one R and L for each segment."""
    segments = check_segments(segments)
    ports = list(ports)
    _check_tree(name, ports, segments, ("_tree", "_loop") if folded else ("_mid",))
    matrix = inductance_matrix(segments) * inductance_scale
    lines = list(HEADER) + (list(FOLDED) if folded else [])
    lines += [f"* {line}".rstrip() for line in comment.splitlines()]
    lines += _segment_lines(segments, inductance_scale)
    lines.append(f".subckt {name} {' '.join(ports)}")
    if folded:
        lines += _folded(ports, segments, matrix)
    else:
        lines += _per_segment(segments, matrix)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _per_segment(segments, matrix):
    lines = []
    for index, segment in enumerate(segments):
        middle = segment.name + "_mid"
        lines.append(f"R{segment.name} {segment.a} {middle} {resistance(segment):.6e} "
                     f"tc1={resistance_tc1(segment):.6e}")
        lines.append(f"L{segment.name} {middle} {segment.b} {matrix[index, index]:.6e}")
    couplings = set()
    for index, first in enumerate(segments):
        for other in range(index + 1, len(segments)):
            if matrix[index, other] == 0:
                continue
            second = segments[other]
            element = f"K{first.name}_{second.name}"
            if element.lower() in couplings:
                raise ValueError(f"segments {first.name!r} and {second.name!r}: element {element} repeats")
            couplings.add(element.lower())
            k = matrix[index, other] / math.sqrt(matrix[index, index] * matrix[other, other])
            lines.append(f"{element} L{first.name} L{second.name} {k:.6f}")
    return lines


def _folded(ports, segments, matrix):
    roots, columns = current_paths(ports, segments)
    paths = np.zeros((len(segments), len(columns)))
    for column, (_, path) in enumerate(columns):
        for index, sign in path.items():
            paths[index, column] = sign
    folded = paths.T @ matrix @ paths
    inside = {port.lower(): f"{port}_tree" for port in ports if port not in roots}
    loops = {segment.name: segment for segment in segments
             if segment.name in {label for label, _ in columns[len(ports) - len(roots):]}}

    def node(label):
        return inside.get(label.lower(), label)

    lines = ["* SEGMENT RESISTANCES"]
    for segment in segments:
        end = f"{segment.name}_loop" if segment.name in loops else node(segment.b)
        lines.append(f"R{segment.name} {node(segment.a)} {end} {resistance(segment):.6e} "
                     f"tc1={resistance_tc1(segment):.6e}")

    lines.append("* FOLDED INDUCTANCE")
    names = []
    for column, (label, _) in enumerate(columns):
        if label in loops:
            names.append(f"Lloop_{label}")
            ends = f"{label}_loop {node(loops[label].b)}"
        else:
            names.append(f"Lport_{label}")
            ends = f"{label} {inside[label.lower()]}"
        lines.append(f"{names[-1]} {ends} {folded[column, column]:.9e}")

    written = np.diag(np.diag(folded))
    count = 0
    for first in range(len(columns)):
        for second in range(first + 1, len(columns)):
            scale = math.sqrt(folded[first, first] * folded[second, second])
            k = float(f"{folded[first, second] / scale:.9f}")
            if abs(k) < MIN_FOLDED_COUPLING:
                continue
            count += 1
            lines.append(f"K{count} {names[first]} {names[second]} {k:.9f}")
            written[first, second] = written[second, first] = k * scale
    try:
        np.linalg.cholesky(written)
    except np.linalg.LinAlgError:
        raise ValueError("the folded inductance matrix as written is not positive definite") from None
    return lines

# =============================================================================
# coil.py
# Segmented pi model generator for the octagon coil
# =============================================================================
#
# Formulas are taken from "On-Chip Spiral Inductor/Transformer Design and
# Modeling for RF Applications" (J. Chen, doctoral dissertation), cited below
# as "the dissertation". Lengths inside the inductance formulas are in cm and
# inductances in nH, where mu0/(4 pi) is exactly 1 nH/cm.

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

# One BLAS thread, so that a run stays single-threaded and its sums are
# taken in one fixed order. This must come before numpy is imported.
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np
from scipy import optimize

COMMAND = "python3 -m baftank.coil tests/cases/coil_octagon.toml -o circuits/coil.sp"

EPSILON0 = 8.8541878128e-12      # F/m
MU0      = 4e-7 * math.pi        # H/m
TNOM     = 27.0                  # C, ngspice default
LOW      = 10e6                  # Hz, low-frequency inductance
CM       = 1e-4                  # cm per um


class CoilError(Exception):
    """Raised for a missing, garbled or inconsistent geometry file."""


# =============================================================================
# Geometry file
# =============================================================================

def _section(data, name):
    value = data.get(name)
    if not isinstance(value, dict):
        raise CoilError(f"missing table [{name}]")
    return value


def _number(table, key, where, positive=True):
    if key not in table:
        raise CoilError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CoilError(f"{where}: '{key}' must be a number, got {value!r}")
    if positive and not value > 0:
        raise CoilError(f"{where}: '{key}' must be positive, got {value!r}")
    return float(value)


def _numbers(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value:
        raise CoilError(f"{where}: '{key}' must be a non-empty list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0:
            raise CoilError(f"{where}: '{key}' holds {item!r}, not a positive number")
    return [float(item) for item in value]


def load_geometry(path):
    path = Path(path)
    if not path.is_file():
        raise CoilError(f"{path}: geometry file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CoilError(f"{path}: not a valid TOML file ({error})") from None
    try:
        return _parse(data)
    except CoilError as error:
        raise CoilError(f"{path}: {error}") from None


def _parse(data):
    coil = _section(data, "coil")
    stack = _section(data, "stack")
    substrate = _section(data, "substrate")
    metals = _section(data, "metal")

    geometry = {
        "turns":       coil.get("turns"),
        "outer":       _number(coil, "outer_um", "[coil]"),
        "width":       _number(coil, "width_um", "[coil]"),
        "spacing":     _number(coil, "spacing_um", "[coil]"),
        "frequency":   _number(coil, "frequency_ghz", "[coil]") * 1e9,
        "q_cap":       _number(coil, "q_cap", "[coil]"),
        "temperature": _number(coil, "temperature_c", "[coil]", positive=False),
        "winding":     coil.get("winding_layer"),
        "underpass":   coil.get("underpass_layer"),
        "field_oxide": _number(stack, "field_oxide_um", "[stack]"),
        "dielectrics": _numbers(stack, "dielectric_um", "[stack]"),
        "oxide_er":    _number(stack, "oxide_er", "[stack]"),
        "overlap_gap": _number(stack, "underpass_gap_um", "[stack]"),
        "rho_sub":     _number(substrate, "resistivity_ohm_cm", "[substrate]") * 1e-2,
        "er_sub":      _number(substrate, "er", "[substrate]"),
        "t_sub":       _number(substrate, "thickness_um", "[substrate]"),
    }
    if geometry["turns"] != 3 or isinstance(geometry["turns"], bool):
        raise CoilError("[coil]: 'turns' must be 3, the only winding this generator draws")

    if geometry["winding"] == geometry["underpass"]:
        raise CoilError("[coil]: the winding and the underpass must be on different layers")

    layers = {}
    for name in (geometry["winding"], geometry["underpass"]):
        if not isinstance(name, str) or not isinstance(metals.get(name), dict):
            raise CoilError(f"[coil]: layer {name!r} has no [metal.<name>] table")
        table = metals[name]
        where = f"[metal.{name}]"
        layers[name] = {
            "thickness": _number(table, "thickness_um", where),
            "sheet":     _number(table, "sheet_mohm", where) * 1e-3,
            "tc1":       _number(table, "tc1_ppm", where) * 1e-6,
        }
    geometry["layers"] = layers

    # Heights above silicon, with the unused thin metals counted as oxide
    under = layers[geometry["underpass"]]
    under["height"] = geometry["field_oxide"] + sum(geometry["dielectrics"])
    layers[geometry["winding"]]["height"] = (under["height"] + under["thickness"]
                                             + geometry["overlap_gap"])

    pitch = geometry["width"] + geometry["spacing"]
    inner = geometry["outer"] - 2 * (3 * geometry["width"] + 2 * geometry["spacing"])
    if inner < 4 * pitch:
        raise CoilError(f"[coil]: {geometry['outer']} um outer leaves no room for three turns")
    return geometry


# =============================================================================
# Partial inductances
# =============================================================================

def self_inductance(length_um, width_um, thickness_um):
    """Greenhouse partial self inductance in nH, dissertation section 2.1.1, eq. (2)."""
    l = length_um * CM
    wt = (width_um + thickness_um) * CM
    return 2 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l))


def geometric_mean_distance(pitch_um, width_um):
    """GMD of two equal-width strips, dissertation section 2.1.1, eq. (5)."""
    ratio = (width_um / pitch_um) ** 2
    series = sum(ratio ** k / divisor for k, divisor in
                 zip(range(1, 6), (12, 60, 168, 360, 660)))
    return pitch_um * math.exp(-series)


def parallel_mutual_equal(length_um, gmd_um):
    """Greenhouse mutual of two aligned equal wires in nH, section 2.1.1, eqs. (3) and (4)."""
    if length_um == 0:
        return 0.0
    l = abs(length_um) * CM
    ratio = l / (gmd_um * CM)
    q = math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + ratio ** -2) + 1 / ratio
    return 2 * l * q


def parallel_mutual(first, second, gmd_um):
    """Mutual of two parallel wires with any overlap, section 3.2.2(a), eq. (6).

    Both wires are given as (start, end) coordinates along the common axis, with
    start < end.
    """
    a1, b1 = first
    a2, b2 = second
    m = lambda x: parallel_mutual_equal(x, gmd_um)
    return 0.5 * (m(b1 - a2) + m(a1 - b2) - m(b1 - b2) - m(a1 - a2))


def inclined_mutual(l_um, m_um, angle):
    """Mutual of two filaments from a common vertex, section 3.2.2(a), eq. (7).

    The angle is taken between the filaments pointing away from the vertex.
    """
    if l_um <= 0 or m_um <= 0:
        return 0.0
    l, m = l_um * CM, m_um * CM
    r = math.sqrt(max(l * l + m * m - 2 * l * m * math.cos(angle), 0.0))

    # R - |l - m| cancels for a short filament beside a long one, so it is
    # rewritten as 2 l m (1 - cos) / (R + |l - m|).
    product = 2 * l * m * (1 - math.cos(angle))
    short_l = l - m + r if l >= m else product / (r + m - l)
    short_m = m - l + r if m >= l else product / (r + l - m)
    return math.cos(angle) * (l * math.log((l + m + r) / short_l)
                              + m * math.log((l + m + r) / short_m))


def _split_at_vertex(low, high):
    # Pieces of [low, high] on each side of the vertex, as (sign, near, far)
    pieces = []
    tolerance = 1e-6
    if high > tolerance:
        pieces.append((1.0, max(low, 0.0), high))
    if low < -tolerance:
        pieces.append((-1.0, max(-high, 0.0), -low))
    return pieces


@dataclass
class Segment:
    name: str
    start: tuple
    end: tuple
    layer: str
    width: float
    thickness: float
    height: float

    @property
    def vector(self):
        return np.subtract(self.end, self.start)

    @property
    def length(self):
        return float(np.hypot(*self.vector))

    @property
    def direction(self):
        return self.vector / self.length


def mutual(first, second):
    """Signed partial mutual inductance in nH of two straight segments.

    The sign follows the currents, which flow from start to end in both.
    """
    u1, u2 = first.direction, second.direction
    cosine = float(np.dot(u1, u2))
    cross = float(u1[0] * u2[1] - u1[1] * u2[0])
    p1 = np.asarray(first.start, float)
    p2 = np.asarray(second.start, float)

    # Parallel pair, Greenhouse
    if abs(cross) < 1e-9:
        offset = p2 - p1
        along = [float(np.dot(offset, u1)), float(np.dot(offset + second.vector, u1))]
        lateral = float(abs(offset[0] * u1[1] - offset[1] * u1[0]))
        rise = first.height + first.thickness / 2 - second.height - second.thickness / 2
        distance = math.hypot(lateral, rise)
        if distance < 0.5 * (first.width + second.width):
            # Collinear pieces are given the GMD of the strip itself.
            gmd = 0.2235 * (first.width + first.thickness)
        else:
            gmd = geometric_mean_distance(distance, 0.5 * (first.width + second.width))
        value = parallel_mutual((0.0, first.length), (min(along), max(along)), gmd)
        return math.copysign(value, cosine)

    # Perpendicular pair
    if abs(cosine) < 1e-9:
        return 0.0

    # Inclined pair, split at the crossing of the two lines, eqs. (8) and (9).
    # An underpass piece is taken as coplanar with the winding, because its
    # 4.8 um step down is small beside the segment lengths.
    matrix = np.column_stack((u1, -u2))
    s, t = np.linalg.solve(matrix, p2 - p1)
    x0, y0 = -s, -t
    total = 0.0
    for sign1, near1, far1 in _split_at_vertex(x0, x0 + first.length):
        for sign2, near2, far2 in _split_at_vertex(y0, y0 + second.length):
            angle = math.acos(max(-1.0, min(1.0, sign1 * sign2 * cosine)))
            piece = (inclined_mutual(far1, far2, angle) + inclined_mutual(near1, near2, angle)
                     - inclined_mutual(far1, near2, angle) - inclined_mutual(near1, far2, angle))
            total += sign1 * sign2 * piece
    return total


def segment_inductances(segments):
    """Self plus signed mutuals for each segment in nH, section 3.2.2(a), eq. (3)."""
    values = []
    for i, segment in enumerate(segments):
        value = self_inductance(segment.length, segment.width, segment.thickness)
        value += sum(mutual(segment, other) for j, other in enumerate(segments) if j != i)
        values.append(value)
    return values


def inductance_matrix(segments):
    """Partial inductance matrix in nH, self terms on the diagonal.

    Each mutual is taken once and mirrored, so the matrix is exactly symmetric.
    """
    count = len(segments)
    matrix = np.zeros((count, count))
    for i, segment in enumerate(segments):
        matrix[i, i] = self_inductance(segment.length, segment.width, segment.thickness)
        for j in range(i + 1, count):
            matrix[i, j] = matrix[j, i] = mutual(segment, segments[j])
    return matrix


# =============================================================================
# Winding
# =============================================================================

def build_winding(geometry):
    """Straight pieces from la through ct to lb, in the order the current flows.

    Every turn runs clockwise seen from above, with crossings at the top
    (turns 0 and 1) and the bottom (turns 1 and 2). Each half of the coil
    takes one crossing on the underpass layer, to keep la and lb balanced.
    """
    width = geometry["width"]
    pitch = width + geometry["spacing"]
    half = [geometry["outer"] / 2 - width / 2 - k * pitch for k in range(3)]
    side = [a * math.tan(math.pi / 8) for a in half]
    jog = pitch / 2
    top_layer = geometry["winding"]
    under_layer = geometry["underpass"]

    def left_up(k, x_start, x_end):
        a, h = half[k], side[k]
        return [((x_start, -a), (-h, -a)), ((-h, -a), (-a, -h)), ((-a, -h), (-a, h)),
                ((-a, h), (-h, a)), ((-h, a), (x_end, a))]

    def right_down(k, x_start, x_end):
        a, h = half[k], side[k]
        return [((x_start, a), (h, a)), ((h, a), (a, h)), ((a, h), (a, -h)),
                ((a, -h), (h, -a)), ((h, -a), (x_end, -a))]

    a0, a1, a2 = half
    path = []
    path += [(f"t0l{n}", piece, top_layer) for n, piece in enumerate(left_up(0, -jog, -jog))]
    path += [("x01t", ((-jog, a0), (jog, a1)), top_layer)]
    path += [(f"t1r{n}", piece, top_layer) for n, piece in enumerate(right_down(1, jog, jog))]
    path += [("x12b", ((jog, -a1), (-jog, -a2)), under_layer)]
    path += [(f"t2l{n}", piece, top_layer) for n, piece in enumerate(left_up(2, -jog, 0.0))]
    path += [(f"t2r{n}", piece, top_layer) for n, piece in enumerate(right_down(2, 0.0, jog))]
    path += [("x21b", ((jog, -a2), (-jog, -a1)), top_layer)]
    path += [(f"t1l{n}", piece, top_layer) for n, piece in enumerate(left_up(1, -jog, -jog))]
    path += [("x10t", ((-jog, a1), (jog, a0)), under_layer)]
    path += [(f"t0r{n}", piece, top_layer) for n, piece in enumerate(right_down(0, jog, jog))]

    segments = []
    for name, (start, end), layer in path:
        metal = geometry["layers"][layer]
        segments.append(Segment(name, start, end, layer, width,
                                metal["thickness"], metal["height"]))
    return segments


# =============================================================================
# Resistance and shunt elements
# =============================================================================

def skin_depth(metal, frequency):
    rho = metal["sheet"] * metal["thickness"] * 1e-6
    return math.sqrt(rho / (math.pi * MU0 * frequency))


def strip_filaments(center_um, width_um, thickness_um, count_x, count_y):
    """Rectangular filaments (x, y, width, height) in um tiling one strip."""
    dx, dy = width_um / count_x, thickness_um / count_y
    x0 = center_um - width_um / 2
    y0 = -thickness_um / 2
    return [(x0 + (i + 0.5) * dx, y0 + (j + 0.5) * dy, dx, dy)
            for i in range(count_x) for j in range(count_y)]


def filament_resistance(conductors, currents, rho, frequency):
    """AC resistance per metre of each conductor of a two-dimensional cross-section.

    Every conductor is a list of parallel filaments that share one voltage drop
    and carry the given total current between them. The partial inductance of
    two filaments per unit length is -mu0/(2 pi) ln(d); the constant of the log
    drops out because it only adds the same voltage to every filament of a
    conductor. A filament's own d is the GMD of a rectangle, 0.2235 (w + h),
    as in section 2.1.1 of the dissertation.
    """
    cells = np.array([cell for conductor in conductors for cell in conductor]) * 1e-6
    owner = np.concatenate([[k] * len(c) for k, c in enumerate(conductors)])
    count, groups = len(cells), len(conductors)

    distance = np.hypot(cells[:, 0, None] - cells[None, :, 0],
                        cells[:, 1, None] - cells[None, :, 1])
    np.fill_diagonal(distance, 0.2235 * (cells[:, 2] + cells[:, 3]))
    inductance = -MU0 / (2 * math.pi) * np.log(distance)
    resistance = rho / (cells[:, 2] * cells[:, 3])

    incidence = np.zeros((count, groups))
    incidence[np.arange(count), owner] = 1.0
    matrix = np.block([
        [np.diag(resistance) + 2j * math.pi * frequency * inductance, -incidence],
        [incidence.T, np.zeros((groups, groups))],
    ])
    right = np.concatenate([np.zeros(count), np.asarray(currents, float)]).astype(complex)
    current = np.linalg.solve(matrix, right)[:count]
    loss = resistance * np.abs(current) ** 2
    return [float(loss[owner == k].sum()) / abs(currents[k]) ** 2 for k in range(groups)]


def crowding_factors(geometry):
    """AC over DC resistance of each turn and of each layer's lone strip.

    The cross-section through the flats holds the three turns on either side,
    with the differential current up one side and down the other, so the
    factors take in the skin effect on every face of the strip, the edge
    crowding, and the crowding toward the inner edge of the inner turns that
    section 3.2.1 of the dissertation describes. Filaments are a quarter of a
    skin depth or less on a side. A crossing piece is given the factor of a
    lone strip of its layer.
    """
    frequency = geometry["frequency"]
    width = geometry["width"]
    pitch = width + geometry["spacing"]
    centers = [geometry["outer"] / 2 - width / 2 - k * pitch for k in range(3)]
    factors = {}
    for name, metal in geometry["layers"].items():
        rho = metal["sheet"] * metal["thickness"] * 1e-6
        step = skin_depth(metal, frequency) * 1e6 / 4
        count_x = max(4, math.ceil(width / step))
        count_y = max(2, math.ceil(metal["thickness"] / step))
        dc = rho / (width * metal["thickness"] * 1e-12)

        def strip(center):
            return strip_filaments(center, width, metal["thickness"], count_x, count_y)

        lone = filament_resistance([strip(0.0)], [1.0], rho, frequency)[0]
        factors[(name, None)] = lone / dc
        if name == geometry["winding"]:
            conductors = [strip(-c) for c in centers] + [strip(c) for c in centers]
            values = filament_resistance(conductors, [1, 1, 1, -1, -1, -1], rho, frequency)
            for turn in range(3):
                factors[(name, turn)] = 0.5 * (values[turn] + values[turn + 3]) / dc
    return factors


def series_resistance(segment, metal, factor):
    """AC resistance of one segment, DC value times its crowding factor."""
    return factor * metal["sheet"] * segment.length / segment.width


def segment_factor(segment, factors):
    if segment.name.startswith("t"):
        return factors.get((segment.layer, int(segment.name[1])), factors[(segment.layer, None)])
    return factors[(segment.layer, None)]


def microstrip_factor(width, height):
    """F(w, t) of section 3.2.2(c), eq. (15)."""
    ratio = height / width
    if ratio > 1:
        return math.log(8 * ratio + 1 / (4 * ratio)) / (2 * math.pi)
    return 1 / (1 / ratio + 2.42 - 0.44 * ratio + (1 - ratio) ** 6)


def effective_permittivity(er, width, height):
    """Quasi-static permittivity of section 3.2.2(c), eq. (12).

    The critical frequency of eq. (13) lies in the terahertz range for these
    heights, so eq. (11) is taken at this low-frequency value. The square root
    on 1 + 10 t/w, lost from the printed eq. (12), is restored as in eq. (17).
    """
    return (er + 1) / 2 + (er - 1) / (2 * math.sqrt(1 + 10 * height / width))


def shunt_elements(segment, geometry):
    """C_ox, G_sub and C_sub of one segment, section 3.2.2(c), eqs. (16) and (17).

    The caller puts half of each at either end of the segment, as in the pi
    model of section 2.1.3.
    """
    length = segment.length * 1e-6
    w, h, t_sub = segment.width, segment.height, geometry["t_sub"]
    er_ox = effective_permittivity(geometry["oxide_er"], w, h)
    er_sub = effective_permittivity(geometry["er_sub"], w, t_sub)
    f_ox = microstrip_factor(w, h)
    f_sub = microstrip_factor(w, t_sub)
    sigma = 1 / geometry["rho_sub"]
    c_ox = EPSILON0 * er_ox / (2 * f_ox) * length
    g_sub = sigma * (1 + (1 + 10 * t_sub / w) ** -0.5) / (2 * f_sub) * length
    c_sub = EPSILON0 * er_sub / (2 * f_sub) * length
    return c_ox, g_sub, c_sub


# =============================================================================
# Network
# =============================================================================

@dataclass
class Element:
    name: str
    plus: str
    minus: str
    value: float
    tc1: float = 0.0
    note: str = ""
    series: bool = False


def build_network(geometry):
    segments = build_winding(geometry)
    matrix = inductance_matrix(segments)
    factors = crowding_factors(geometry)
    count = len(segments)
    middle = count // 2

    def node(index):
        if index == 0:
            return "la"
        if index == count:
            return "lb"
        if index == middle:
            return "ct"
        return f"n{index:02d}"

    elements = []
    for index, segment in enumerate(segments):
        metal = geometry["layers"][segment.layer]
        label = f"{segment.name} {segment.layer} {segment.length:.1f} um"
        head, tail, inner = node(index), node(index + 1), f"m{index + 1:02d}"
        resistance = series_resistance(segment, metal, segment_factor(segment, factors))
        c_ox, g_sub, c_sub = shunt_elements(segment, geometry)
        elements.append(Element(f"r{index + 1:02d}", head, inner, resistance, metal["tc1"],
                                label, series=True))
        elements.append(Element(f"l{index + 1:02d}", inner, tail, matrix[index, index] * 1e-9))
        for end, terminal in (("a", head), ("b", tail)):
            substrate = f"s{index + 1:02d}{end}"
            elements.append(Element(f"cox{index + 1:02d}{end}", terminal, substrate, c_ox / 2))
            elements.append(Element(f"rsub{index + 1:02d}{end}", substrate, "sub", 2 / g_sub))
            elements.append(Element(f"csub{index + 1:02d}{end}", substrate, "sub", c_sub / 2))

    elements += coupling_capacitors(segments, geometry, node)
    elements += mutual_couplings(matrix)
    return segments, elements


def mutual_couplings(matrix):
    """K elements for every pair of segments with a mutual, written to six digits.

    A perpendicular pair has no mutual and gets no K. The matrix that the
    rounded coefficients give must stay positive definite, or the transient
    solution of the coupled inductors is not stable.
    """
    count = len(matrix)
    diagonal = np.sqrt(np.diag(matrix))
    elements = []
    for i in range(count):
        for j in range(i + 1, count):
            if matrix[i, j] == 0.0:
                continue
            coefficient = float(f"{matrix[i, j] / (diagonal[i] * diagonal[j]):.6e}")
            if abs(coefficient) >= 1:
                raise CoilError(f"segments {i + 1} and {j + 1} couple with k = {coefficient}")
            elements.append(Element(f"k{i + 1:02d}{j + 1:02d}", f"l{i + 1:02d}",
                                    f"l{j + 1:02d}", coefficient))
    smallest = np.linalg.eigvalsh(coupled_matrix(
        [float(f"{value:.6e}") for value in np.diag(matrix)], elements))[0]
    if not smallest > 0:
        raise CoilError(f"partial inductance matrix is not positive definite "
                        f"(smallest eigenvalue {smallest:.3e} nH)")
    return elements


def coupled_matrix(selfs, couplings):
    """Inductance matrix from the self values and the K elements between them."""
    matrix = np.diag(np.asarray(selfs, float))
    root = np.sqrt(np.diag(matrix))
    for element in couplings:
        i, j = int(element.plus[1:]) - 1, int(element.minus[1:]) - 1
        matrix[i, j] = matrix[j, i] = element.value * root[i] * root[j]
    return matrix


def coupling_capacitors(segments, geometry, node):
    """Turn-to-turn and crossing capacitances, split between the nearer ends.

    The side-wall capacitance between neighbouring turns is a parallel-plate
    estimate (oxide, metal thickness over spacing) in place of the conformal
    method of section 3.2.3(a). The crossing overlap follows section 3.2.3(b).
    """
    pitch = geometry["width"] + geometry["spacing"]
    eps = EPSILON0 * geometry["oxide_er"]
    ends = [(node(i), node(i + 1)) for i in range(len(segments))]
    elements = []

    def join(name, i, j, capacitance):
        a, b = segments[i], segments[j]
        straight = (np.hypot(*np.subtract(a.start, b.start))
                    + np.hypot(*np.subtract(a.end, b.end)))
        crossed = (np.hypot(*np.subtract(a.start, b.end))
                   + np.hypot(*np.subtract(a.end, b.start)))
        pairs = ([(ends[i][0], ends[j][0]), (ends[i][1], ends[j][1])] if straight <= crossed
                 else [(ends[i][0], ends[j][1]), (ends[i][1], ends[j][0])])
        for k, (p, q) in enumerate(pairs):
            if p != q:
                elements.append(Element(f"{name}{'ab'[k]}", p, q, capacitance / 2))

    for i, a in enumerate(segments):
        for j in range(i + 1, len(segments)):
            b = segments[j]
            u = a.direction
            cross = u[0] * b.direction[1] - u[1] * b.direction[0]
            offset = np.subtract(b.start, a.start)
            if a.layer == b.layer and abs(cross) < 1e-9:
                lateral = abs(offset[0] * u[1] - offset[1] * u[0])
                if abs(lateral - pitch) > 0.01 * pitch:
                    continue
                along = sorted([np.dot(offset, u), np.dot(offset + b.vector, u)])
                overlap = min(a.length, along[1]) - max(0.0, along[0])
                if overlap <= 0:
                    continue
                capacitance = eps * a.thickness / geometry["spacing"] * overlap * 1e-6
                join(f"cc{i + 1:02d}{j + 1:02d}", i, j, capacitance)
            elif a.layer != b.layer and a.name[0] == b.name[0] == "x" and a.name[-1] == b.name[-1]:
                area = (a.width * b.width) / abs(cross) * 1e-12
                capacitance = eps * area / (geometry["overlap_gap"] * 1e-6)
                join(f"cx{i + 1:02d}{j + 1:02d}", i, j, capacitance)
    return elements


class Network:
    """Nodal matrices of the model with ct and sub at AC ground.

    In the common mode la and lb are tied into one node, and the impedance is
    taken from that node to ct.
    """

    def __init__(self, elements, temperature, common=False):
        rename = {"lb": "la"} if common else {}
        plain = [replace(e, plus=rename.get(e.plus, e.plus), minus=rename.get(e.minus, e.minus))
                 for e in elements if e.name[0] != "k"]
        nodes = sorted({n for e in plain for n in (e.plus, e.minus)} - {"ct", "sub"})
        index = {name: k for k, name in enumerate(nodes)}
        size = len(nodes)

        def incidence(branches):
            matrix = np.zeros((size, len(branches)))
            for k, element in enumerate(branches):
                for terminal, sign in ((element.plus, 1.0), (element.minus, -1.0)):
                    if terminal in index:
                        matrix[index[terminal], k] = sign
            return matrix

        resistors = [e for e in plain if e.name[0] == "r"]
        capacitors = [e for e in plain if e.name[0] == "c"]
        inductors = [e for e in plain if e.name[0] == "l"]
        couplings = [e for e in elements if e.name[0] == "k"]

        conductance = np.array([1 / (e.value * (1 + e.tc1 * (temperature - TNOM)))
                                for e in resistors])
        a_r, a_c, a_l = incidence(resistors), incidence(capacitors), incidence(inductors)
        inverse = np.linalg.inv(coupled_matrix([e.value for e in inductors], couplings))
        self.matrices = {
            "r": a_r @ np.diag(conductance) @ a_r.T,
            "c": a_c @ np.diag([e.value for e in capacitors]) @ a_c.T,
            "l": a_l @ inverse @ a_l.T,
        }
        self.current = np.zeros(size, complex)
        self.current[index["la"]] = 1.0
        if not common:
            self.current[index["lb"]] = -1.0
        self.la, self.lb = index["la"], index.get("lb")

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        matrix = (self.matrices["r"] + 1j * omega * self.matrices["c"]
                  + self.matrices["l"] / (1j * omega))
        voltage = np.linalg.solve(matrix, self.current)
        if self.lb is None:
            return voltage[self.la]
        return voltage[self.la] - voltage[self.lb]


def differential_impedance(elements, frequency, temperature):
    """Impedance la to lb with ct and sub at AC ground."""
    return Network(elements, temperature).impedance(frequency)


def figures(elements, frequency, temperature, common=False):
    z = Network(elements, temperature, common).impedance(frequency)
    return z.imag / (2 * math.pi * frequency), z.imag / z.real


def self_resonance(elements, temperature):
    network = Network(elements, temperature)
    grid = np.geomspace(1e9, 200e9, 300)
    reactance = [network.impedance(f).imag for f in grid]
    for k in range(len(grid) - 1):
        if reactance[k] > 0 >= reactance[k + 1]:
            return optimize.brentq(lambda f: network.impedance(f).imag,
                                   grid[k], grid[k + 1], xtol=1e3)
    return None


# =============================================================================
# Q cap
# =============================================================================

def scale_series(elements, factor):
    return [replace(e, value=e.value * factor) if e.series else e for e in elements]


def generate(geometry):
    frequency, temperature, q_cap = (geometry["frequency"], geometry["temperature"],
                                     geometry["q_cap"])
    segments, base = build_network(geometry)
    _, q_raw = figures(base, frequency, temperature)

    # One common factor on every series resistor, never below 1
    factor = 1.0
    if q_raw > q_cap:
        def excess(k):
            return figures(scale_series(base, k), frequency, temperature)[1] - q_cap
        factor = optimize.brentq(excess, 1.0, 20.0, xtol=1e-9, rtol=1e-9)
    elements = scale_series(base, factor)

    couplings = [e for e in elements if e.name[0] == "k"]
    selfs = [e.value * 1e9 for e in elements if e.name[0] == "l"]
    l_diff, q_diff = figures(elements, frequency, temperature)
    return {
        "segments":    segments,
        "elements":    elements,
        "l_diff":      l_diff,
        "l_diff_low":  figures(elements, LOW, temperature)[0],
        "q_diff":      q_diff,
        "q_raw":       q_raw,
        "q_hot":       figures(elements, frequency, 85.0)[1],
        "l_cm_low":    figures(elements, LOW, temperature, common=True)[0],
        "l_cm":        figures(elements, 2 * frequency, temperature, common=True)[0],
        "couplings":   len(couplings),
        "eigenvalue":  float(np.linalg.eigvalsh(coupled_matrix(selfs, couplings))[0]),
        "factor":      factor,
        "srf":         self_resonance(elements, temperature),
        "r_series":    sum(e.value for e in elements if e.series),
        "r_raw":       sum(e.value for e in base if e.series),
    }


# =============================================================================
# Netlist
# =============================================================================

def netlist(geometry, result):
    frequency = geometry["frequency"]
    ghz = frequency / 1e9
    srf = result["srf"]
    srf_text = f"{srf / 1e9:8.4f} GHz" if srf else "none below 200 GHz"
    tc1_text = " and ".join(f"{metal['tc1'] * 1e6:.0f} ppm/K on {name}"
                            for name, metal in geometry["layers"].items())
    lines = [
        "* Generated file, do not edit.",
        f"* Made by baftank/coil.py with: {COMMAND}",
        "* =============================================================================",
        "* coil.sp",
        "* Segmented pi model of the center-tapped octagon coil",
        "* =============================================================================",
        "*",
        f"* Figures at {geometry['temperature']:.0f} C with ct and sub at AC ground.",
        "*",
        f"* L_diff             {result['l_diff_low'] * 1e9:8.4f} nH at {LOW / 1e6:.0f} MHz, la to lb",
        f"* L_diff             {result['l_diff'] * 1e9:8.4f} nH at {ghz:.2f} GHz, apparent",
        f"* Q_diff             {result['q_diff']:8.4f}",
        f"* Q_diff at 85 C     {result['q_hot']:8.4f}",
        f"* Q_diff uncapped    {result['q_raw']:8.4f}",
        f"* resistance factor  {result['factor']:8.4f}",
        f"* L_common           {result['l_cm_low'] * 1e9:8.4f} nH at {LOW / 1e6:.0f} MHz, "
        "ct to la and lb tied",
        f"* L_common           {result['l_cm'] * 1e9:8.4f} nH at {2 * ghz:.2f} GHz, apparent",
        f"* self-resonance     {srf_text}",
        f"* series R           {result['r_raw']:8.4f} ohm, la to lb, uncapped",
        f"* series R           {result['r_series']:8.4f} ohm, la to lb, with the Q cap",
        f"* K couplings        {result['couplings']:8d}",
        f"* smallest eigenvalue{result['eigenvalue']:9.4f} nH, partial inductance matrix",
        "*",
        "* Series resistors carry the measured TC1 of the kit's aluminium top metals,",
        f"* {tc1_text} (SG13G2 Process",
        "* Specification, section 2.13), referred to the ngspice tnom of 27 C.",
        "* Each inductor holds its segment's Greenhouse self inductance, and a K element",
        "* couples every pair of segments that are not perpendicular, so the model holds",
        "* for the differential mode and for the common mode through ct.",
        f"* Series resistance is the {ghz:.2f} GHz value of a filament solution of the",
        "* differential cross-section, kept at every frequency, so Q far from that",
        "* frequency and in the common mode is only approximate.",
        "",
        ".subckt coil la lb ct sub",
    ]

    elements = result["elements"]
    couplings = [e for e in elements if e.name[0] == "k"]
    segment_elements = [e for e in elements if e.name[0] in "rl"
                        or e.name.startswith(("cox", "csub"))]
    capacitors = [e for e in elements if e not in segment_elements and e not in couplings]

    def row(element):
        kind = element.name[0]
        if kind == "k":
            return f"{element.name:<9} {element.plus:<4} {element.minus:<4} {element.value: .6e}"
        text = f"{element.name:<9} {element.plus:<4} {element.minus:<4} {element.value:.6e}"
        if kind == "r" and element.tc1:
            text += f" tc1={element.tc1:.4e}"
        return text

    def title(text):
        return ["", "* " + "-" * 77, f"* {text}", "* " + "-" * 77]

    lines += title("Segments")
    for element in segment_elements:
        if element.note:
            lines += ["", f"* {element.note}"]
        lines.append(row(element))

    lines += title("Turn and crossing coupling")
    lines += [row(element) for element in capacitors]
    lines += title("Mutual inductance")
    lines += [row(element) for element in couplings]
    lines += ["", ".ends coil", ""]
    return "\n".join(lines)


def summary(result):
    srf = result["srf"]
    return "\n".join([
        f"L_diff_low        = {result['l_diff_low'] * 1e9:.4f} nH",
        f"L_diff            = {result['l_diff'] * 1e9:.4f} nH",
        f"Q_diff            = {result['q_diff']:.4f}",
        f"Q_diff_85c        = {result['q_hot']:.4f}",
        f"Q_diff_uncapped   = {result['q_raw']:.4f}",
        f"resistance_factor = {result['factor']:.4f}",
        f"L_common_low      = {result['l_cm_low'] * 1e9:.4f} nH",
        f"L_common          = {result['l_cm'] * 1e9:.4f} nH",
        f"series_r          = {result['r_series']:.4f} ohm",
        f"self_resonance    = {srf / 1e9:.3f} GHz" if srf else "self_resonance    = none",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="baftank.coil", description="Write the coil subcircuit from its geometry file.")
    parser.add_argument("geometry", help="coil geometry file (TOML)")
    parser.add_argument("-o", "--output", help="SPICE subcircuit to write")
    args = parser.parse_args(argv)
    try:
        geometry = load_geometry(args.geometry)
        result = generate(geometry)
    except CoilError as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 2
    text = netlist(geometry, result)
    if args.output:
        Path(args.output).write_text(text)
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

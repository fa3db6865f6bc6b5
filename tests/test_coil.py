# =============================================================================
# test_coil.py
# Tests of the coil generator
# =============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The generator is imported ahead of numpy, because it limits BLAS to one thread
# and that only works before numpy loads.
from baftank import coil

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[1]
GEOMETRY = ROOT / "tests" / "cases" / "coil_octagon.toml"
GARBLED = ROOT / "tests" / "cases" / "coil_garbled.toml"
NETLIST = ROOT / "circuits" / "coil.sp"


def segment(start, end, width=9.0, thickness=3.0):
    return coil.Segment("s", start, end, "TopMetal2", width, thickness, 11.21)


@pytest.fixture(scope="module")
def result():
    geometry = coil.load_geometry(GEOMETRY)
    return geometry, coil.generate(geometry)


# =============================================================================
# Closed forms
# =============================================================================

# Greenhouse, 9 um by 3 um strip, typed from 2 l [ln(2l/(w+t)) + 0.5 + (w+t)/(3l)]
@pytest.mark.parametrize("length_um, expected_nh", [
    (50.0,   0.027003),
    (100.0,  0.067068),
    (1000.0, 1.123999),
])
def test_straight_wire(length_um, expected_nh):
    wire = segment((0.0, 0.0), (length_um, 0.0))
    total = sum(coil.segment_inductances([wire]))
    assert total == pytest.approx(expected_nh, rel=0.01)


def test_mutual_sign():
    # Two 100 um strips at 11.6 um pitch, GMD 10.9465 um, M = 0.040235 nH
    mutual_nh = 0.040235
    first = segment((0.0, 0.0), (100.0, 0.0))
    aligned = segment((0.0, 11.6), (100.0, 11.6))
    opposed = segment((100.0, 11.6), (0.0, 11.6))

    l_aligned = sum(coil.segment_inductances([first, aligned]))
    l_opposed = sum(coil.segment_inductances([first, opposed]))

    assert l_opposed < l_aligned
    assert l_aligned - l_opposed == pytest.approx(4 * mutual_nh, rel=0.01)


def test_inclined_mutual():
    # Two 100 um filaments from one vertex at 45 degrees, eq. (7): 0.018167 nH.
    # Reversing one current must flip the sign, and the order must not matter.
    first = segment((0.0, 0.0), (100.0, 0.0))
    second = segment((0.0, 0.0), (100.0 / math.sqrt(2), 100.0 / math.sqrt(2)))
    reverse = segment(second.end, second.start)
    assert coil.mutual(first, second) == pytest.approx(0.018167, rel=0.01)
    assert coil.mutual(second, first) == pytest.approx(0.018167, rel=0.01)
    assert coil.mutual(first, reverse) == pytest.approx(-0.018167, rel=0.01)


def test_matrix_positive_definite(result):
    geometry, figures = result
    matrix = coil.inductance_matrix(figures["segments"])
    assert np.array_equal(matrix, matrix.T)
    assert np.linalg.eigvalsh(matrix)[0] > 0
    assert figures["eigenvalue"] == pytest.approx(np.linalg.eigvalsh(matrix)[0], rel=1e-3)


def test_couplings_rebuild_folded_inductances(result):
    # Row sums of the K-coupled matrix are the old folded segment inductances.
    _, figures = result
    elements = figures["elements"]
    selfs = [e.value * 1e9 for e in elements if e.name[0] == "l"]
    couplings = [e for e in elements if e.name[0] == "k"]
    rebuilt = coil.coupled_matrix(selfs, couplings).sum(axis=1)
    folded = coil.segment_inductances(figures["segments"])
    assert rebuilt == pytest.approx(folded, rel=1e-4, abs=1e-6)


# =============================================================================
# AC resistance
# =============================================================================

RHO_TM2  = 33e-9                 # ohm m, 11 mohm/sq at 3 um
CARRIER  = 2.44e9


def skin_depth():
    return math.sqrt(RHO_TM2 / (math.pi * coil.MU0 * CARRIER))


# Exact internal impedance of a round wire, Z/R_dc = (ka/2) J0(ka)/J1(ka) with
# k = (1 - j)/delta, against the filament solution of its cross-section.
@pytest.mark.parametrize("radius_depths", [2.0, 4.0])
def test_round_wire_ac_resistance(radius_depths):
    depth_um = skin_depth() * 1e6
    radius_um = radius_depths * depth_um
    cells_per_radius = 16
    step = radius_um / cells_per_radius
    cells = []
    for i in range(-cells_per_radius, cells_per_radius):
        for j in range(-cells_per_radius, cells_per_radius):
            x, y = (i + 0.5) * step, (j + 0.5) * step
            if x * x + y * y <= radius_um ** 2:
                cells.append((x, y, step, step))

    area = len(cells) * (step * 1e-6) ** 2
    radius = math.sqrt(area / math.pi)
    ka = (1 - 1j) / (depth_um * 1e-6) * radius
    exact = (ka / 2 * special.jv(0, ka) / special.jv(1, ka)).real

    ratio = coil.filament_resistance([cells], [1.0], RHO_TM2, CARRIER)[0] * area / RHO_TM2
    assert ratio > 1.2
    assert ratio == pytest.approx(exact, rel=0.01)


def test_strip_dc_limit():
    # 9 um by 3 um TopMetal2 strip at 1 MHz, where delta is 91 um
    strip = coil.strip_filaments(0.0, 9.0, 3.0, 24, 8)
    resistance = coil.filament_resistance([strip], [1.0], RHO_TM2, 1e6)[0]
    assert resistance == pytest.approx(RHO_TM2 / 27e-12, rel=1e-3)


def test_crowding_factors(result):
    # Skin and edge crowding on a lone strip, more on the inner turn than the middle
    geometry, _ = result
    factors = coil.crowding_factors(geometry)
    lone = factors[("TopMetal2", None)]
    assert 1.05 < lone < 1.3
    assert factors[("TopMetal2", 2)] > factors[("TopMetal2", 1)]
    assert all(1.0 < value < 1.6 for value in factors.values())


# =============================================================================
# Bad input
# =============================================================================

def test_garbled_geometry():
    with pytest.raises(coil.CoilError, match="not a valid TOML"):
        coil.load_geometry(GARBLED)


def test_missing_geometry(tmp_path):
    with pytest.raises(coil.CoilError, match="not found"):
        coil.load_geometry(tmp_path / "absent.toml")


def test_wrong_value(tmp_path):
    broken = tmp_path / "coil.toml"
    broken.write_text(GEOMETRY.read_text().replace("width_um        = 9.0",
                                                   "width_um        = -9.0"))
    with pytest.raises(coil.CoilError, match="width_um"):
        coil.load_geometry(broken)


def test_command_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "baftank.coil", str(GARBLED),
                          "-o", str(tmp_path / "coil.sp")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not (tmp_path / "coil.sp").exists()


# =============================================================================
# Q cap
# =============================================================================

def test_q_cap(tmp_path):
    # Halving the TopMetal2 sheet resistance lifts Q well above 10.
    low = tmp_path / "low.toml"
    low.write_text(GEOMETRY.read_text().replace("sheet_mohm   = 11.0", "sheet_mohm   = 5.5"))
    figures = coil.generate(coil.load_geometry(low))
    assert figures["q_raw"] > 12
    assert figures["factor"] > 1.2
    assert figures["q_diff"] == pytest.approx(10.0, rel=0.001)


# =============================================================================
# ngspice cross-check
# =============================================================================

DECK = """coil cross-check
.include {netlist}
xdiff la lb 0 0 coil
iprobe lb la dc 0 ac 1
xcommon cm cm 0 0 coil
icommon 0 cm dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z = v(la) - v(lb)
let inductance = imag(z) / (2 * pi * {frequency})
let quality = imag(z) / real(z)
echo "l_diff_27 = $&inductance"
echo "q_diff_27 = $&quality"
ac lin 1 {low} {low}
let z = v(la) - v(lb)
let inductance = imag(z) / (2 * pi * {low})
let common = imag(v(cm)) / (2 * pi * {low})
echo "l_diff_low = $&inductance"
echo "l_cm_low = $&common"
ac lin 1 {double} {double}
let common = imag(v(cm)) / (2 * pi * {double})
echo "l_cm = $&common"
option temp=85
ac lin 1 {frequency} {frequency}
let z = v(la) - v(lb)
let quality = imag(z) / real(z)
echo "q_diff_85 = $&quality"
.endc
.end
"""


def test_ngspice(tmp_path, result):
    geometry, figures = result
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    netlist = tmp_path / "coil.sp"
    netlist.write_text(coil.netlist(geometry, figures))
    deck = tmp_path / "coil_ac.cir"
    frequency = geometry["frequency"]
    deck.write_text(DECK.format(netlist=netlist, frequency=frequency, low=coil.LOW,
                                double=2 * frequency))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    values = {}
    for name in ("l_diff_27", "q_diff_27", "l_diff_low", "l_cm_low", "l_cm", "q_diff_85"):
        match = re.search(rf"^{name} = (\S+)$", run.stdout, re.M)
        assert match, f"{name} missing from the ngspice output"
        values[name] = float(match.group(1))

    assert values["l_diff_27"] == pytest.approx(figures["l_diff"], rel=0.01)
    assert values["q_diff_27"] == pytest.approx(figures["q_diff"], rel=0.01)
    assert values["l_diff_low"] == pytest.approx(figures["l_diff_low"], rel=0.01)
    assert values["l_cm_low"] == pytest.approx(figures["l_cm_low"], rel=0.01)
    assert values["l_cm"] == pytest.approx(figures["l_cm"], rel=0.01)
    assert values["q_diff_85"] < values["q_diff_27"]


# =============================================================================
# Committed output
# =============================================================================

def test_netlist_in_step(result):
    geometry, figures = result
    assert NETLIST.is_file(), "circuits/coil.sp is missing"
    assert NETLIST.read_text() == coil.netlist(geometry, figures)

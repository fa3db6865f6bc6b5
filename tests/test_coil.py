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

import pytest

from baftank import coil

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
xcoil la lb 0 0 coil
iprobe lb la dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z = v(la) - v(lb)
let inductance = imag(z) / (2 * pi * {frequency})
let quality = imag(z) / real(z)
echo "l_diff_27 = $&inductance"
echo "q_diff_27 = $&quality"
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
    deck.write_text(DECK.format(netlist=netlist, frequency=geometry["frequency"]))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    values = {}
    for name in ("l_diff_27", "q_diff_27", "q_diff_85"):
        match = re.search(rf"^{name} = (\S+)$", run.stdout, re.M)
        assert match, f"{name} missing from the ngspice output"
        values[name] = float(match.group(1))

    assert values["l_diff_27"] == pytest.approx(figures["l_diff"], rel=0.02)
    assert values["q_diff_27"] == pytest.approx(figures["q_diff"], rel=0.02)
    assert values["q_diff_85"] < values["q_diff_27"]


# =============================================================================
# Committed output
# =============================================================================

def test_netlist_in_step(result):
    geometry, figures = result
    assert NETLIST.is_file(), "circuits/coil.sp is missing"
    assert NETLIST.read_text() == coil.netlist(geometry, figures)

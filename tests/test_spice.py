# =============================================================================
# test_spice.py
# Tests of the steady-run deck lines
# =============================================================================

import re

import numpy as np
import pytest

from baftank import spice


def pulse(line):
    words = line.split()
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return words[1], words[2], np.array(numbers[0::2]), np.array(numbers[1::2])


def test_kick_carries_its_charge():
    _, _, time, current = pulse(spice.kick("la", "lb", 51e-15))
    assert np.trapezoid(current, time) == pytest.approx(51e-15, rel=1e-9)


def test_kick_charges_the_plus_side():
    source_from, source_to, _, current = pulse(spice.kick("la", "lb", 1e-12))
    # A SPICE current source drives its value from its first node into its second.
    assert (source_from, source_to) == ("lb", "la")
    assert current.max() > 0


def test_transient_uses_common_step_and_method():
    lines = spice.transient(30e-9)
    assert lines[0] == f"option method={spice.METHOD}"
    assert lines[1].split()[1:3] == [f"{spice.STEP:.3e}", "3.0000e-08"]

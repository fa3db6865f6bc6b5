# =============================================================================
# test_tuning.py
# Tests of the steady-run figures
# =============================================================================

import math

import numpy as np
import pytest

from baftank import steady
from baftank.measure import MeasureError

F0 = 2.44e9


@pytest.mark.parametrize("order", [(7, 15), (15, 7)])
def test_worst_drift_either_order(order):
    drifts = {7: 12.0, 15: -40.0}
    drift, code = steady.worst_drift({code: drifts[code] for code in order})
    assert (drift, code) == (40.0, 15)


def test_worst_drift_needs_figures():
    with pytest.raises(MeasureError):
        steady.worst_drift({})


def test_tank_figures_of_growing_sine():
    time = np.arange(0.0, 20e-9, 2e-12)
    amplitude = 0.8 * (1 + 0.01 * (time > time[-1] - steady.WINDOW))
    figures = steady.tank_figures(time, amplitude * np.sin(2 * math.pi * F0 * time))
    assert figures["frequency"] == pytest.approx(F0, rel=1e-5)
    assert abs(figures["drift_ppm"]) < 5
    assert figures["amplitude"] == pytest.approx(0.808, rel=1e-3)
    assert figures["amplitude_drift_pct"] == pytest.approx(1.0, abs=0.05)


def test_kick_grows_with_code():
    assert steady.kick_charge(63) > steady.kick_charge(0) > 0
    assert steady.kick_charge(0) == pytest.approx(steady.SWING * steady.C_CODE0)


def test_probes_are_read_from_the_traces_once_each():
    traces = {"vd": "v(xvco.la) - v(xvco.lb)", "la": "v(xvco.la)", "isup": "-i(vsup)"}
    assert steady.probes(traces) == ["v(xvco.la)", "v(xvco.lb)", "i(vsup)"]
    with pytest.raises(MeasureError):
        steady.probes({"k": "2 * 3"})

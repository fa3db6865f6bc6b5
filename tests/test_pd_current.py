# =============================================================================
# test_pd_current.py
# Known-answer tests of the power-down current figures
# =============================================================================

import math

import numpy as np
import pytest

from baftank import measure, pd_current
from baftank.measure import MeasureError

PERIOD = pd_current.REF_PERIOD
STATIC = 0.5e-6
EDGE = 14e-15


def clocked_charge(periods, offset=5e-9, static=STATIC, edge=EDGE):
    """Charge of a static current plus a 100 ps spike of known charge each period."""
    corners = offset + PERIOD * np.arange(periods)
    time = np.unique(np.concatenate([np.linspace(0, periods * PERIOD, 37 * periods + 1),
                                     corners, corners + 100e-12]))
    spikes = np.clip((time[:, None] - corners[None, :]) / 100e-12, 0, 1).sum(axis=1)
    return time, static * time + edge * spikes


# =============================================================================
# Means from charge
# =============================================================================

def test_mean_over_whole_periods_is_known():
    time, charge = clocked_charge(6)
    expected = STATIC + EDGE / PERIOD
    assert measure.charge_mean(time, charge, 2 * PERIOD, 6 * PERIOD) == pytest.approx(expected, rel=1e-9)
    assert measure.period_means(time, charge, PERIOD, 3) == pytest.approx([expected] * 3, rel=1e-9)


def test_shifted_windows_of_a_periodic_current_agree():
    time, charge = clocked_charge(6)
    means = measure.shifted_means(time, charge, PERIOD, 4, 8)
    assert len(means) == 9
    assert np.ptp(means) < 1e-15


def test_window_shift_shows_a_drift():
    # i = a + b t, so a window moved back by s reads b s less
    a, b = 1e-6, 2e-9 / PERIOD
    time = np.linspace(0, 6 * PERIOD, 6001)
    charge = a * time + b * time ** 2 / 2
    means = measure.shifted_means(time, charge, PERIOD, 4, 4)
    assert means[0] == pytest.approx(a + b * 4 * PERIOD, rel=1e-9)
    assert means[0] - means[2] == pytest.approx(b * PERIOD / 2, rel=1e-6)
    periods = measure.period_means(time, charge, PERIOD, 3)
    assert np.diff(periods) == pytest.approx([2e-9, 2e-9], rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, PERIOD), (0, 7 * PERIOD), (PERIOD, PERIOD)])
def test_window_outside_the_record_fails(start, stop):
    time, charge = clocked_charge(6)
    with pytest.raises(MeasureError):
        measure.charge_mean(time, charge, start, stop)


def test_garbled_charge_fails():
    time, charge = clocked_charge(6)
    charge[100] = math.nan
    with pytest.raises(MeasureError):
        measure.charge_mean(time, charge, PERIOD, 5 * PERIOD)
    with pytest.raises(MeasureError):
        measure.charge_mean(time, charge[:-1], PERIOD, 5 * PERIOD)
    with pytest.raises(MeasureError):
        measure.shifted_means(*clocked_charge(4), PERIOD, 4, 8)


# =============================================================================
# Both decks together
# =============================================================================

def deck(currents, periods=pd_current.WINDOW_PERIODS + 1, drift=0.0):
    time = np.linspace(0, periods * PERIOD, 400 * periods + 1)
    wave = {f"q_{name}": current * time for name, current in currents.items()}
    wave["q_drift"] = drift * time ** 2 / 2
    wave["v_other"] = np.ones_like(time)
    return time, wave


def test_decks_add_with_the_stand_in_loads_taken_off():
    macro = deck({"supply": 0.9e-6, "code": 1e-9, "div4_load": -2e-9})
    logic = deck({"supply": 1.2e-6, "ref_clk": -0.5e-9, "code_load": -1e-9})
    figures = pd_current.summary({"macro": macro, "logic": logic})
    assert figures["i_pd_macro"] == pytest.approx(0.899e-6, rel=1e-9)
    assert figures["i_pd_logic"] == pytest.approx(1.1985e-6, rel=1e-9)
    assert figures["i_pd"] == pytest.approx(2.0975e-6, rel=1e-9)
    assert figures["i_pd_logic_ref_clk"] == pytest.approx(-0.5e-9, rel=1e-9)
    assert [figures[f"i_pd_period{k}"] for k in (1, 2, 3)] == pytest.approx([2.0975e-6] * 3, rel=1e-9)
    assert figures["i_pd_settle"] < 1e-15
    assert figures["i_pd_shift"] < 1e-15


def test_unsettled_deck_shows_in_the_periods():
    # 0.5 nA more each period in the logic deck alone
    macro = deck({"supply": 1e-6})
    logic = deck({"supply": 1e-6}, drift=0.5e-9 / PERIOD)
    figures = pd_current.summary({"macro": macro, "logic": logic})
    assert figures["i_pd_period3"] - figures["i_pd_period1"] == pytest.approx(1e-9, rel=1e-6)
    assert figures["i_pd_settle"] == pytest.approx(1e-9, rel=1e-6)
    assert figures["i_pd_shift"] == pytest.approx(0.5e-9, rel=1e-6)


def test_short_deck_fails():
    with pytest.raises(MeasureError):
        pd_current.summary({"macro": deck({"supply": 1e-6}, periods=pd_current.WINDOW_PERIODS)})


# =============================================================================
# Held code and running tank
# =============================================================================

def levels(bits, busy=0, done=1, vdd=1.32):
    wave = {f"v_b{bit}": np.array([0.0, vdd * ((bits >> bit) & 1)]) for bit in range(6)}
    wave["v_busy"] = np.array([0.0, vdd * busy])
    wave["v_cal_done"] = np.array([0.0, vdd * done])
    return wave


@pytest.mark.parametrize("code", [63, 0b101100, 0b001101])
def test_held_code_reads_bits_in_order(code):
    assert pd_current.held_code(levels(code, busy=1, done=0), 1.32) == (code, 1, 0)


def test_held_code_between_levels_fails():
    wave = levels(63)
    wave["v_b2"][-1] = 0.66
    with pytest.raises(MeasureError):
        pd_current.held_code(wave, 1.32)


def test_running_tank_is_seen():
    time = np.linspace(0, 40e-9, 40001)
    vd = 0.8 * np.sin(2 * math.pi * 2.44e9 * time) * (time > 20e-9)
    assert pd_current.oscillated(time, vd, 40e-9) == pytest.approx(0.8, rel=1e-3)
    assert pd_current.oscillated(time, vd, 20e-9) == 0
    with pytest.raises(MeasureError):
        pd_current.oscillated(time[:5], vd[:5], 40e-9)


# =============================================================================
# Instances of the logic netlists
# =============================================================================

BLOCK = """* CDL Netlist generated by OpenROAD
.SUBCKT blk b[1] a b[0] VDD
+ VSS
Xone a b[0] VDD VSS sg13g2_inv_1
.ENDS blk
"""


def test_instance_follows_the_netlist_port_order(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(BLOCK)
    nets = {"a": "na", "b[0]": "n0", "b[1]": "n1", "VDD": "vdd", "VSS": "0"}
    assert pd_current.instance_line(str(path), "xblk", nets) == "xblk n1 na n0 vdd 0 blk"


@pytest.mark.parametrize("text, nets", [
    (BLOCK, {"a": "na", "b[0]": "n0", "VDD": "vdd", "VSS": "0"}),
    (BLOCK, {"a": "na", "b[0]": "n0", "b[1]": "n1", "b[2]": "n2", "VDD": "vdd", "VSS": "0"}),
    (BLOCK.replace("Xone a", "Xone $a"), {"a": "na", "b[0]": "n0", "b[1]": "n1", "VDD": "vdd", "VSS": "0"}),
    (BLOCK.replace(".ENDS blk\n", ""), {"a": "na", "b[0]": "n0", "b[1]": "n1", "VDD": "vdd", "VSS": "0"}),
])
def test_instance_mismatch_fails(tmp_path, text, nets):
    path = tmp_path / "blk.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        pd_current.instance_line(str(path), "xblk", nets)


def test_bench_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pd_current.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert pd_current.main() == 1


def test_failed_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pd_current.spice, "run", lambda *args: "Note: Transient op started\n")
    with pytest.raises(MeasureError):
        pd_current.simulate(str(tmp_path), "logic", "title", [])
    monkeypatch.setattr(pd_current.spice, "run", lambda *args: "Note: Source stepping completed\n")
    assert pd_current.simulate(str(tmp_path), "logic", "title", []).startswith("Note")


def test_quiet_drift_of_a_ramp():
    time = np.linspace(0, 6e-6, 6001)
    charge = 0.5e-6 * time + 0.1e-9 / 1e-6 * time ** 2 / 2
    assert pd_current.quiet_drift(time, charge, 6e-6) == pytest.approx(0.1e-9, rel=1e-6)
    assert pd_current.quiet_drift(time, 0.5e-6 * time, 6e-6) == pytest.approx(0, abs=1e-18)

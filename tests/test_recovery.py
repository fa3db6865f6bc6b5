# =============================================================================
# test_recovery.py
# Known-answer tests of the bank recovery figures
# =============================================================================

import math

import numpy as np
import pytest

from baftank import recovery
from baftank.measure import MeasureError

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY


def drive(capacitance, stop=20e-9, step=2e-12, phase=0.3):
    """Sine across a capacitance that may change with time, and its current."""
    time = np.arange(0, stop, step)
    value = capacitance(time) if callable(capacitance) else np.full_like(time, capacitance)
    voltage = 0.8 * np.sin(OMEGA * time + phase)
    current = value * 0.8 * OMEGA * np.cos(OMEGA * time + phase)
    return time, voltage, current


# =============================================================================
# Admittance
# =============================================================================

def test_phasor_of_a_sine():
    time = np.arange(0, 10 / FREQUENCY, 1e-12)
    amplitude = recovery.phasor(time, 0.5 * np.sin(OMEGA * time), FREQUENCY, time[0], time[-1])
    assert abs(amplitude) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_capacitance_known_answer():
    time, voltage, current = drive(600e-15)
    _, values = recovery.capacitance_track(time, voltage, current, FREQUENCY, 4, 0, time[-1])
    assert values == pytest.approx(600e-15, rel=2e-4)


def test_capacitance_scale_and_sign():
    time, voltage, current = drive(600e-15)
    _, doubled = recovery.capacitance_track(time, voltage, 2 * current, FREQUENCY, 4, 0, time[-1])
    _, reversed_ = recovery.capacitance_track(time, voltage, -current, FREQUENCY, 4, 0, time[-1])
    assert doubled == pytest.approx(1200e-15, rel=2e-4)
    assert reversed_ == pytest.approx(-600e-15, rel=2e-4)


def test_capacitance_window_too_short():
    time, voltage, current = drive(600e-15, stop=1e-9)
    with pytest.raises(MeasureError):
        recovery.capacitance_track(time, voltage, current, FREQUENCY, 4, 0, time[-1])


# =============================================================================
# Recovery
# =============================================================================

def test_recovery_of_an_exponential():
    # 20 fF above the reference decaying with 10 ns, tolerance 0.5 fF
    event, tau = 5e-9, 10e-9
    ends = np.arange(0, 150e-9, 0.4e-9)
    values = 500e-15 + np.where(ends > event, 20e-15 * np.exp(-(ends - event) / tau), 0)
    values[ends <= event] = 400e-15
    found = recovery.recovery_time(ends, values, event, ends[-1], 500e-15, 0.5e-15)
    assert found == pytest.approx(tau * math.log(40), abs=0.41e-9)


def test_recovery_below_the_reference_counts_too():
    event = 5e-9
    ends = np.arange(0, 100e-9, 0.4e-9)
    values = 500e-15 - np.where(ends > event, 20e-15 * np.exp(-(ends - event) / 10e-9), 0)
    found = recovery.recovery_time(ends, values, event, ends[-1], 500e-15, 0.5e-15)
    assert found == pytest.approx(10e-9 * math.log(40), abs=0.41e-9)


def test_recovery_not_reached_is_none():
    event = 5e-9
    ends = np.arange(0, 40e-9, 0.4e-9)
    values = 500e-15 + np.where(ends > event, 20e-15 * np.exp(-(ends - event) / 100e-9), 0)
    assert recovery.recovery_time(ends, values, event, ends[-1], 500e-15, 0.5e-15) is None


def test_recovery_without_a_step_fails():
    ends = np.arange(0, 40e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        recovery.recovery_time(ends, np.full_like(ends, 500e-15), 5e-9, ends[-1], 500e-15, 0.5e-15)


def test_recovery_through_the_track():
    # Capacitance steps from 700 to 520 fF at 10 ns and relaxes to 500 fF with 5 ns
    def capacitance(time):
        after = 500e-15 + 20e-15 * np.exp(-(time - 10e-9) / 5e-9)
        return np.where(time < 10e-9, 700e-15, after)

    time, voltage, current = drive(capacitance, stop=80e-9)
    ends, values = recovery.capacitance_track(time, voltage, current, FREQUENCY, 4, 0, time[-1])
    found = recovery.recovery_time(ends, values, 10e-9, time[-1], 500e-15, 0.5e-15)
    assert found == pytest.approx(5e-9 * math.log(40), abs=1.7e-9)


# =============================================================================
# Events and files
# =============================================================================

def test_events_in_order():
    time = np.linspace(0, 100e-9, 1001)
    pd = np.where(time < 2e-9, 1.2, 0.0)
    code = np.where((time > 40e-9) & (time < 70e-9), 1.2, 0.0)
    found = recovery.events(time, pd, code, 1.2)
    assert found["release"] == pytest.approx(2e-9, abs=0.2e-9)
    assert found["on"] == pytest.approx(40e-9, abs=0.2e-9)
    assert found["off"] == pytest.approx(70e-9, abs=0.2e-9)


def test_events_garbled():
    time = np.linspace(0, 100e-9, 1001)
    pd = np.where(time < 2e-9, 1.2, 0.0)
    twice = np.where(((time > 40e-9) & (time < 50e-9)) | ((time > 60e-9) & (time < 70e-9)), 1.2, 0.0)
    with pytest.raises(MeasureError):
        recovery.events(time, pd, twice, 1.2)
    backwards = np.where(time < 80e-9, 0.0, 1.2)
    with pytest.raises(MeasureError):
        recovery.events(time, np.where(time < 90e-9, 1.2, 0.0), backwards, 1.2)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert recovery.main() == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert recovery.main() == 1

# =============================================================================
# test_measure.py
# Known-answer tests of the waveform measurements
# =============================================================================

import math

import numpy as np
import pytest

from baftank import measure
from baftank.measure import MeasureError

F0 = 2.44e9


def sampled(duration, step=2e-12):
    return np.arange(0.0, duration, step)


# =============================================================================
# Frequency and edges
# =============================================================================

def test_frequency_of_known_sine():
    time = sampled(40e-9)
    value = 0.6 * np.sin(2 * math.pi * F0 * time)
    assert measure.frequency(time, value, 5e-9, 40e-9) == pytest.approx(F0, rel=1e-4)


def test_frequency_ratio_of_divided_clock():
    time = sampled(100e-9)
    lo = np.sin(2 * math.pi * F0 * time)
    div4 = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * F0 / 4 * time + 0.3))
    ratio = measure.frequency(time, lo, 20e-9, 100e-9) / measure.frequency(time, div4, 20e-9, 100e-9, 0.6)
    assert ratio == pytest.approx(4.0, abs=0.005)


def test_rising_and_falling_edges_differ():
    time = sampled(2e-9, 1e-13)
    value = np.sin(2 * math.pi * 1e9 * time + 0.1)
    rising = measure.crossings(time, value, rising=True)
    falling = measure.crossings(time, value, rising=False)
    assert rising[0] == pytest.approx((2 * math.pi - 0.1) / (2 * math.pi * 1e9), abs=1e-13)
    assert falling[0] == pytest.approx((math.pi - 0.1) / (2 * math.pi * 1e9), abs=1e-13)


def test_steady_since_finds_end_of_irregular_start():
    edges = list(np.cumsum([3e-9, 0.5e-9, 2.5e-9, 1.7e-9])) + list(7.7e-9 + 1.64e-9 * np.arange(1, 40))
    time = sampled(edges[-1] + 1e-9, 1e-12)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 0.4e-9)] = 1.2
    start = measure.steady_since(time, clock, 0.6, time[-1])
    assert start == pytest.approx(7.7e-9, abs=2e-12)


def test_no_oscillation_fails():
    time = sampled(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 0.1), 0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, np.full_like(time, 0.1))


# =============================================================================
# Envelope, wake-up and growth
# =============================================================================

def test_wakeup_of_exponential_envelope():
    tau = 10e-9
    time = sampled(200e-9, 4e-12)
    value = 0.8 * (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * F0 * time)
    wakeup, settled = measure.wakeup_time(time, value, 0.0, 150e-9, 200e-9)
    assert settled == pytest.approx(0.8, rel=1e-3)
    assert wakeup == pytest.approx(tau * math.log(5), rel=0.01)


def test_wakeup_counts_from_release():
    tau = 10e-9
    time = sampled(200e-9, 4e-12)
    delayed = np.clip(time - 20e-9, 0, None)
    value = 0.8 * (1 - np.exp(-delayed / tau)) * np.sin(2 * math.pi * F0 * time) + 1e-9
    wakeup, _ = measure.wakeup_time(time, value, 20e-9, 150e-9, 200e-9)
    assert wakeup == pytest.approx(tau * math.log(5), rel=0.01)


def test_growth_start_at_envelope_minimum():
    time = sampled(60e-9, 4e-12)
    amplitude = 50e-6 * np.exp(-time / 1e-9) + 1e-9 * np.exp((time - 10e-9) / 1e-9)
    value = np.minimum(amplitude, 1.0) * np.sin(2 * math.pi * F0 * time)
    minimum_time = 0.5e-9 * (math.log(50e-6 / 1e-9) + 10)
    at, level = measure.growth_start(time, value, 0.0, 40e-9, 1 / F0)
    assert at == pytest.approx(minimum_time, abs=0.3e-9)
    assert level < 1e-8


def test_growth_start_skips_slow_drift():
    time = sampled(60e-9, 4e-12)
    amplitude = 50e-6 * np.exp(-time / 1e-9) + 1e-9 * np.exp((time - 10e-9) / 1e-9)
    value = np.minimum(amplitude, 1.0) * np.sin(2 * math.pi * F0 * time)
    # A slow wobble of 1e-12 V swamps the carrier between 8 and 12 ns.
    quiet = (time > 8e-9) & (time < 12e-9)
    value[quiet] = 1e-12 * np.sin(2 * math.pi * 0.25e9 * time[quiet])
    at, level = measure.growth_start(time, value, 0.0, 40e-9, 1 / F0)
    assert not 8e-9 < at < 12e-9
    assert level > 1e-11


def test_growth_start_needs_carrier_half_cycles():
    time = sampled(20e-9, 4e-12)
    value = 1e-6 * np.sin(2 * math.pi * 0.2e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.growth_start(time, value, 0.0, 20e-9, 1 / F0)


def test_first_period_peak_after_release():
    time = sampled(10e-9, 1e-12)
    value = np.where(time < 1e-9, 1e-3, 50e-6 * np.cos(2 * math.pi * F0 * (time - 1e-9)))
    assert measure.first_period_peak(time, value, 1e-9, 1 / F0) == pytest.approx(50e-6, rel=1e-3)


# =============================================================================
# Averages and worst voltages
# =============================================================================

def test_average_of_ramp():
    time = sampled(10e-9)
    assert measure.average(time, 2 * time / 10e-9, 0, 10e-9) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_voltage_either_order(order):
    waves = {"a": np.array([0.1, -1.3, 0.2]), "b": np.array([0.9, 1.1, -0.4])}
    name, worst = measure.worst_voltage({key: waves[key] for key in order})
    assert name == "a"
    assert worst == pytest.approx(1.3)


# =============================================================================
# Bad input
# =============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["vd"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time vd\n0 0.1\n1e-12 nonsense\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vd"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vd\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["div4"])


def test_columns_read_back(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time  vd  div4\n 0 0.1 0\n 1e-12 0.2 1\n 2e-12 0.3 0\n")
    time, columns = measure.read_wrdata(path, ["div4", "vd"])
    assert list(columns["div4"]) == [0, 1, 0]
    assert time[-1] == 2e-12


# =============================================================================
# Bank steps
# =============================================================================

def ideal_bank(codes, jump=None):
    """Frequencies of an LC tank whose capacitance grows one LSB a code."""
    inductance, base, lsb = 4.1e-9, 0.83e-12, 5.8e-15
    jump = jump or {}
    extra = {code: lsb * sum(size for step, size in jump.items() if code > step) for code in codes}
    return {code: 1 / (2 * math.pi * math.sqrt(inductance * (base + lsb * code + extra[code])))
            for code in codes}


def test_ideal_bank_has_no_step_error():
    errors = measure.step_errors(ideal_bank([15, 16, 31, 32, 47, 48]), (15, 31, 47))
    assert max(abs(error) for error in errors.values()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", [15, 47])
def test_one_large_step_is_found_either_end(where):
    codes = [15, 16, 31, 32, 47, 48]
    errors = measure.step_errors(ideal_bank(codes, {where: 0.3}), (15, 31, 47))
    # The large step also lifts the mean over 33 codes by 0.3 / 33
    assert errors[where] == pytest.approx(1.3 / (1 + 0.3 / 33) - 1, rel=1e-6)
    others = [code for code in (15, 31, 47) if code != where]
    assert all(errors[code] == pytest.approx(1 / (1 + 0.3 / 33) - 1, rel=1e-6) for code in others)


def test_short_step_is_negative():
    errors = measure.step_errors(ideal_bank([15, 16, 31, 32, 47, 48], {31: -0.2}), (15, 31, 47))
    assert errors[31] < -0.18


def test_missing_step_code_fails():
    with pytest.raises(MeasureError):
        measure.step_errors(ideal_bank([15, 31, 32, 47, 48]), (15, 31, 47))
    with pytest.raises(MeasureError):
        measure.step_errors({15: 2.4e9, 16: 2.5e9}, (15,))


# =============================================================================
# Large-signal admittance
# =============================================================================

def test_admittance_of_known_element():
    frequency, amplitude = 2.4e9, 0.8
    time = np.linspace(0, 10 / frequency, 4001)
    omega = 2 * math.pi * frequency
    # 2 mS against 150 fF, with a harmonic that must not leak in
    current = (2e-3 * amplitude * np.sin(omega * time) + 150e-15 * amplitude * omega * np.cos(omega * time)
               + 1e-3 * np.sin(3 * omega * time))
    g, c = measure.fundamental_admittance(time, current, amplitude, frequency, 8)
    assert g == pytest.approx(2e-3, rel=1e-3)
    assert c == pytest.approx(150e-15, rel=1e-3)


def test_admittance_sign_of_negative_conductance():
    frequency, amplitude = 2.4e9, 0.5
    time = np.linspace(0, 10 / frequency, 4001)
    current = -5e-3 * amplitude * np.sin(2 * math.pi * frequency * time)
    g, c = measure.fundamental_admittance(time, current, amplitude, frequency, 8)
    assert g == pytest.approx(-5e-3, rel=1e-3)
    assert abs(c) < 1e-18


def test_admittance_short_record_fails():
    time = np.linspace(0, 2e-9, 200)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_admittance(time, np.zeros_like(time), 1.0, 2.4e9, 8)


# =============================================================================
# Settled frequency
# =============================================================================

def test_settled_frequency_reads_last_window_and_drift():
    time = sampled(40e-9)
    rising = 2 * math.pi * np.cumsum(np.where(time < 20e-9, F0, F0 * (1 + 100e-6))) * 2e-12
    frequency, drift = measure.settled_frequency(time, np.sin(rising), 40e-9, 20e-9)
    assert frequency == pytest.approx(F0 * (1 + 100e-6), rel=5e-6)
    assert drift == pytest.approx(100.0, abs=5.0)


def test_settled_frequency_drift_has_sign():
    time = sampled(40e-9)
    falling = 2 * math.pi * np.cumsum(np.where(time < 20e-9, F0, F0 * (1 - 300e-6))) * 2e-12
    _, drift = measure.settled_frequency(time, np.sin(falling), 40e-9, 20e-9)
    assert drift == pytest.approx(-300.0, abs=5.0)


def test_settled_frequency_needs_two_windows():
    time = sampled(15e-9)
    with pytest.raises(MeasureError):
        measure.settled_frequency(time, np.sin(2 * math.pi * F0 * time), 15e-9, 10e-9)


def test_command_reports_its_folder_and_errors(tmp_path, monkeypatch, capsys):
    seen = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_command(seen.append) == 0
    assert seen == [str(tmp_path)]

    def failing(folder):
        raise MeasureError("no waveform")
    assert measure.run_command(failing) == 1
    assert "error: no waveform" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    assert measure.run_command(seen.append) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.run_command(seen.append) == 1
    assert seen == [str(tmp_path)]

# =============================================================================
# test_isf.py
# Known-answer tests of the ISF phase-noise estimate
# =============================================================================

import math

import numpy as np
import pytest

from baftank import isf
from baftank.measure import MeasureError

F0 = 2.44e9
KT = isf.BOLTZMANN * 300.15


def tank_wave(amplitude=0.8, periods=20):
    time = np.arange(0, periods / F0, 1 / F0 / 400)
    return time, amplitude * np.cos(2 * math.pi * F0 * time + 0.4)


def test_isf_of_sine_has_rms_square_half():
    time, wave = tank_wave()
    _, gamma, peak = isf.impulse_sensitivity(time, wave, F0)
    assert peak == pytest.approx(0.8, rel=1e-3)
    assert np.mean(gamma ** 2) == pytest.approx(0.5, rel=2e-3)


def test_tank_noise_matches_leeson():
    resistance, capacitance, amplitude = 600.0, 1.0e-12, 0.8
    time, wave = tank_wave(amplitude)
    _, gamma, peak = isf.impulse_sensitivity(time, wave, F0)
    estimate = isf.phase_noise_dbc(1e6, capacitance * peak, [(gamma, 4 * KT / resistance)])
    closed_form = isf.leeson_tank_only(resistance, capacitance, amplitude, 1e6)
    assert estimate == pytest.approx(closed_form, abs=0.05)
    assert closed_form == pytest.approx(-125.63, abs=0.02)


def test_doubled_noise_costs_three_db():
    time, wave = tank_wave()
    _, gamma, peak = isf.impulse_sensitivity(time, wave, F0)
    single = isf.phase_noise_dbc(1e6, 1e-12 * peak, [(gamma, 1e-23)])
    double = isf.phase_noise_dbc(1e6, 1e-12 * peak, [(gamma, 1e-23), (gamma, 1e-23)])
    assert double - single == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_offset_slope_is_twenty_db_per_decade():
    time, wave = tank_wave()
    _, gamma, peak = isf.impulse_sensitivity(time, wave, F0)
    near = isf.phase_noise_dbc(1e5, 1e-12 * peak, [(gamma, 1e-23)])
    far = isf.phase_noise_dbc(1e6, 1e-12 * peak, [(gamma, 1e-23)])
    assert near - far == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_pair_steering_both_orders(swap):
    strong, weak = np.array([9e-3]), np.array([1e-3])
    left, right = (weak, strong) if swap else (strong, weak)
    share_left, share_right, share_tail = isf.pair_steering(left, right)
    assert share_left[0] == pytest.approx(right[0] / 10e-3)
    assert share_right[0] == pytest.approx(left[0] / 10e-3)
    assert share_tail[0] == pytest.approx((left[0] - right[0]) / 20e-3)
    assert share_left[0] + share_right[0] == pytest.approx(1.0)


def test_balanced_pair_passes_no_tail_noise():
    _, _, share_tail = isf.pair_steering(np.array([5e-3]), np.array([5e-3]))
    assert share_tail[0] == 0.0


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        isf.pair_steering(np.array([0.0]), np.array([0.0]))
    with pytest.raises(MeasureError):
        isf.phase_noise_dbc(1e6, 0.0, [(np.ones(4), 1e-23)])
    with pytest.raises(MeasureError):
        isf.impulse_sensitivity(np.linspace(0, 1e-10, 50), np.zeros(50), F0)


# =============================================================================
# Close-in terms
# =============================================================================

def test_pushing_term_known_answer():
    # K = -6 MHz/mA and 0.29 nA/rtHz at 1 MHz: K^2 S / (2 fm^2) = 1.5138e-12
    term = isf.pushing_dbc(1e6, -6e9, (2.9e-10) ** 2)
    assert term == pytest.approx(-118.199, abs=0.005)
    assert isf.pushing_dbc(1e6, 6e9, (2.9e-10) ** 2) == pytest.approx(term)
    assert isf.pushing_dbc(1e6, -12e9, (2.9e-10) ** 2) - term == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("swap", [False, True])
def test_frequency_pushing_sign_either_order(swap):
    low, high = (2.4e-3, 2.4400e9), (2.6e-3, 2.4388e9)
    runs = (high, low) if swap else (low, high)
    assert isf.frequency_pushing(*runs) == pytest.approx(-6e9)


def test_frequency_pushing_needs_two_currents():
    with pytest.raises(MeasureError):
        isf.frequency_pushing((2.4e-3, 2.44e9), (2.4e-3, 2.45e9))


def test_symmetric_isf_upconverts_nothing():
    phase = 2 * math.pi * np.arange(256) / 256
    assert isf.upconverted_power(np.cos(phase), np.full(256, 1e-20)) == pytest.approx(0, abs=1e-30)
    assert isf.upconverted_power(0.3 + np.cos(phase), np.full(256, 1e-20)) == pytest.approx(0.09e-20)


def test_modulated_noise_folds_through_the_isf():
    phase = 2 * math.pi * np.arange(256) / 256
    density = 4e-20 * (1 + np.cos(phase)) ** 2
    # mean(cos * 2e-10 (1 + cos)) = 1e-10
    assert isf.upconverted_power(np.cos(phase), density) == pytest.approx(1e-20)


def test_close_in_term_matches_the_white_formula():
    power, q_max = 1e-21, 1e-12
    expected = 10 * math.log10(power / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert isf.close_in_dbc(1e6, q_max, [power]) == pytest.approx(expected)
    assert isf.close_in_dbc(1e6, q_max, [power, power]) - expected == pytest.approx(10 * math.log10(2))


def test_terms_add_as_powers():
    assert isf.add_dbc(-120.0, -120.0) == pytest.approx(-120 + 10 * math.log10(2))
    assert isf.add_dbc(-110.0, -130.0) == pytest.approx(-109.957, abs=1e-3)


def test_bad_close_in_inputs_fail():
    with pytest.raises(MeasureError):
        isf.upconverted_power(np.ones(4), np.array([1e-20, -1e-20, 1e-20, 1e-20]))
    with pytest.raises(MeasureError):
        isf.pushing_dbc(1e6, -6e9, 0.0)
    with pytest.raises(MeasureError):
        isf.close_in_dbc(1e6, 1e-12, [0.0])

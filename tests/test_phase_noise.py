# =============================================================================
# test_phase_noise.py
# Code search and deck helpers of the phase-noise bench
# =============================================================================

import pytest

from baftank import phase_noise, spice
from baftank.measure import MeasureError


def falling(codes, top=2.70e9, step=7e6):
    return {code: top - step * code for code in codes}


def test_interpolated_code_lands_on_target():
    estimates = falling([0, 16, 32, 48, 63])
    assert phase_noise.interpolate_code(estimates) == round((2.70e9 - 2.44e9) / 7e6)


def test_interpolated_code_is_clamped_to_the_bank():
    assert phase_noise.interpolate_code(falling([0, 63], top=2.30e9)) == 0
    assert phase_noise.interpolate_code(falling([0, 63], top=3.40e9)) == 63


def test_rising_frequency_is_refused():
    with pytest.raises(MeasureError):
        phase_noise.interpolate_code({0: 2.3e9, 63: 2.6e9})


@pytest.mark.parametrize("order", [(36, 37), (37, 36)])
def test_nearest_code_either_order(order):
    estimates = {code: {36: 2.4445e9, 37: 2.4370e9}[code] for code in order}
    assert phase_noise.nearest_code(estimates) == 37


def test_around_stays_inside_the_bank():
    assert phase_noise.around(0, 2) == [0, 1, 2]
    assert phase_noise.around(63, 1) == [62, 63]


def test_log_values_are_read_in_order():
    text = "noise\nonoise_spectrum = 1.5e-11\njunk\nonoise_spectrum = 2.5e-11\n"
    assert spice.values(text, "onoise_spectrum") == [1.5e-11, 2.5e-11]
    with pytest.raises(MeasureError):
        spice.values(text, "onoise_spectrum", 3)
    with pytest.raises(MeasureError):
        spice.values("nothing here", "i(vla)")


def test_macro_body_drops_only_the_named_instance():
    whole = spice.macro_body()
    without = spice.macro_body(skip=("xpair",))
    assert any(line.split()[:1] == ["xpair"] for line in whole)
    assert not any(line.split()[:1] == ["xpair"] for line in without)
    assert len(whole) - len(without) == 1
    with pytest.raises(MeasureError):
        spice.macro_body(skip=("xnothing",))


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spice.corner_preamble()

# =============================================================================
# test_phase_noise.py
# Code search and deck helpers of the phase-noise bench
# =============================================================================

import numpy as np
import pytest

from baftank import isf, phase_noise, spice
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


# =============================================================================
# Phase noise against offset
# =============================================================================

OFFSETS = [1e4, 1e5, 1e6, 1e7]


def slow_curve(tail_density, pair_density):
    white = {"tank": -120.0, "pair": -130.0, "tail": -125.0}
    flicker = [(np.full(8, 0.5), np.tile(pair_density, (8, 1)))] * 2
    return phase_noise.noise_curve(OFFSETS, white, 1e-12, flicker, -7e9, tail_density)


def test_white_terms_fall_twenty_db_a_decade():
    curve = slow_curve(np.full(4, 1.44e-20), 1e-22 * 1e6 / np.array(OFFSETS))
    assert curve["tank"] == pytest.approx([-80.0, -100.0, -120.0, -140.0])
    assert curve["pair"][2] == pytest.approx(-130.0)
    assert curve["tail"][3] == pytest.approx(-145.0)


def test_close_in_terms_follow_their_densities():
    curve = slow_curve(np.full(4, 1.44e-20), 1e-22 * 1e6 / np.array(OFFSETS))
    assert curve["tail_pushing"][2] == pytest.approx(-124.525, abs=0.01)
    assert np.diff(curve["tail_pushing"]) == pytest.approx([-20.0] * 3)
    assert curve["pair_flicker"][2] == pytest.approx(-121.984, abs=0.01)
    assert np.diff(curve["pair_flicker"]) == pytest.approx([-30.0] * 3)


def test_total_adds_every_term_at_each_offset():
    curve = slow_curve(1.44e-20 * 1e6 / np.array(OFFSETS), np.full(4, 1e-22))
    at = phase_noise.offset_index(np.array(OFFSETS))
    parts = [curve[name][at] for name in ("tank", "pair", "tail", "pair_flicker", "tail_pushing")]
    assert curve["total"][at] == pytest.approx(isf.add_dbc(*parts))
    assert curve["total"][0] > curve["total"][1] > curve["total"][3]


def test_curve_file_holds_the_offset_row(tmp_path):
    curve = slow_curve(np.full(4, 1.44e-20), np.full(4, 1e-22))
    path = tmp_path / "pn_curve.csv"
    phase_noise.write_curve(path, OFFSETS, curve)
    lines = path.read_text().splitlines()
    assert lines[0] == "offset_hz,tank_dbc,pair_dbc,tail_dbc,pair_flicker_dbc,tail_pushing_dbc,total_dbc"
    assert lines[3].split(",")[:4] == ["1.000000e+06", "-120.00", "-130.00", "-125.00"]


def test_sweep_without_the_offset_fails():
    with pytest.raises(MeasureError):
        phase_noise.offset_index(np.array([1e4, 1e5, 1.2e6]))
    with pytest.raises(MeasureError):
        phase_noise.noise_curve([0.0, 1e6], {"tank": -120.0}, 1e-12, [], -7e9, [1e-20, 1e-20])


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "tail_slow.txt"
    path.write_text(" frequency onoise_spectrum\n 1e4 1e-9\n 1e5 nan?\n 1e6 1e-9\n")
    with pytest.raises(MeasureError):
        phase_noise.read_sweep(path)
    with pytest.raises(MeasureError):
        phase_noise.read_sweep(tmp_path / "missing.txt")

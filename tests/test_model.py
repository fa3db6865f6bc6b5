# =============================================================================
# test_model.py
# Tests of the model, its parameters and its benches' read-outs
# =============================================================================

import math
import os

import numpy as np
import pytest

from baftank import agreement, model_bench, model_params, model_sim
from baftank.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_tt.params")


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


def write_params(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
    return str(path)


def synthetic():
    """Round-number parameters whose frequencies are worked out by hand below."""
    values = {"l_coil": 4e-9, "c_coil": 10e-15, "g_coil": 1.5e-3, "c_bank": 700e-15, "g_bank": 50e-6,
              "c_load": 30e-15, "g_load": 60e-6, "t_wake": 15e-9}
    values.update({f"c_bit{k}": 5e-15 * 2 ** k for k in range(6)})
    values.update({f"g_bit{k}": 2e-6 * 2 ** k for k in range(6)})
    values.update({f"i_tail{s}": 1.9e-3 + 0.1e-3 * s for s in range(8)})
    values.update({f"c_first{s}": 150e-15 + 1e-15 * s for s in range(8)})
    values.update({f"c_last{s}": 150e-15 - 2e-15 + 1e-15 * s for s in range(8)})
    return values


def by_hand(code):
    """f of the synthetic set: the swing term runs from c_first to c_last across the setting."""
    setting, place = code >> 3, (code & 7) / 7
    swing = 150e-15 + 1e-15 * setting - 2e-15 * place
    total = 10e-15 + 700e-15 + 5e-15 * code + 30e-15 + swing
    return 1 / (2 * math.pi * math.sqrt(4e-9 * total))


# =============================================================================
# Equations
# =============================================================================

def test_tank_frequency_known_answer():
    values = synthetic()
    for code in (0, 7, 8, 12, 63):
        frequency, _ = model_params.tank_frequency(values, code)
        assert frequency == pytest.approx(by_hand(code), rel=1e-12)
    _, total = model_params.tank_frequency(values, 0, 200e-15)
    assert total == pytest.approx(940e-15)


def test_swing_runs_from_first_to_last_code():
    values = synthetic()
    assert model_params.swing_capacitance(values, 8) == pytest.approx(151e-15)
    assert model_params.swing_capacitance(values, 15) == pytest.approx(149e-15)
    assert model_params.swing_capacitance(values, 11) == pytest.approx(151e-15 - 2e-15 * 3 / 7)


def test_tank_load_scales_coil_loss():
    values = {"g_coil": 1e-3, "g_bank": 0.0, "g_load": 0.0}
    values.update({f"g_bit{k}": 0.0 for k in range(6)})
    assert model_params.tank_load(values, 0, 2 * model_params.F_REF) == pytest.approx(0.25e-3)


def test_along_interpolates_and_extends():
    levels, values = [0.6, 0.9, 1.2], [3.0, 1.0, 2.0]
    assert model_params.along(levels, values, 0.75) == pytest.approx(2.0)
    assert model_params.along(levels, values, 1.05) == pytest.approx(1.5)
    assert model_params.along(levels, values, 0.3) == pytest.approx(5.0)
    assert model_params.along(levels, values, 1.5) == pytest.approx(3.0)


def test_names_cover_the_model():
    assert len(model_params.NAMES) == len(set(model_params.NAMES)) == 44
    assert {"c_first0", "c_last7", "i_tail7", "c_load", "g_load"} <= set(model_params.NAMES)


# =============================================================================
# Steady runs
# =============================================================================

def test_settled_picks_the_worst_drift_in_either_order():
    assert model_params.settled({7: 3.0, 8: -12.0}) == (12.0, 8)
    assert model_params.settled({8: -12.0, 7: 3.0}) == (12.0, 8)


def test_settled_refuses_a_drifting_run():
    with pytest.raises(MeasureError, match="code 15"):
        model_params.settled({7: 3.0, 15: 51.0})
    with pytest.raises(MeasureError):
        model_params.settled({7: float("nan")})
    with pytest.raises(MeasureError):
        model_params.settled({})


def test_board_supply_comes_from_the_macro_benches():
    lines = model_params.board_supply()
    assert [line.split()[0] for line in lines[:-1]] == list(model_params.BOARD)
    assert lines[-1].split()[:3] == ["vvss", "vss", "0"]


def test_board_supply_missing_part_fails(tmp_path, monkeypatch):
    with open(model_params.DRIVE) as handle:
        text = handle.read()
    drive = tmp_path / "drive.sp"
    drive.write_text("\n".join(line for line in text.splitlines() if not line.startswith("lbond")))
    monkeypatch.setattr(model_params, "DRIVE", str(drive))
    with pytest.raises(MeasureError, match="lbond"):
        model_params.board_supply()
    monkeypatch.setattr(model_params, "DRIVE", str(tmp_path / "none.sp"))
    with pytest.raises(MeasureError):
        model_params.board_supply()


# =============================================================================
# Model in Icarus
# =============================================================================

def test_model_frequency_known_answer(tmp_path):
    params = write_params(tmp_path / "synthetic.params", synthetic())
    rows = model_sim.code_table(str(tmp_path), params)
    for code in (0, 7, 8, 11, 15, 16, 63):
        assert rows[code][0] == pytest.approx(by_hand(code), rel=1e-8)


def test_model_matches_extracted_equation(tmp_path):
    values = read_params(PARAMS)
    rows = model_sim.code_table(str(tmp_path), PARAMS)
    for code in (0, 7, 8, 25, 32, 63):
        expected, _ = model_params.tank_frequency(values, code)
        assert rows[code][0] == pytest.approx(expected, rel=1e-8)
    expected_amplitude = (2 / math.pi * values["i_tail4"] / model_params.tank_load(values, 32, rows[32][0]))
    assert rows[32][1] == pytest.approx(expected_amplitude, rel=1e-3)
    assert (tmp_path / "frequency.csv").read_text().startswith("code,f_hz,amplitude_v\n")


@pytest.mark.parametrize("change", ["garbled", "missing", "twice", "unknown", "extra"])
def test_model_refuses_bad_parameters(tmp_path, change):
    lines = open(PARAMS).read().splitlines(keepends=True)
    if change == "garbled":
        lines = [line.replace("c_first3", "c_first3 oops") for line in lines]
    elif change == "missing":
        lines = [line for line in lines if not line.startswith("c_last5")]
    elif change == "twice":
        lines = [line.replace("c_last5", "c_last4") for line in lines]
    elif change == "unknown":
        lines = [line.replace("c_last5", "c_pair5") for line in lines]
    else:
        lines.append("c_last5 1.5e-13\n")
    bad = tmp_path / "bad.params"
    bad.write_text("".join(lines))
    with pytest.raises(MeasureError):
        model_sim.code_table(str(tmp_path), str(bad))


# =============================================================================
# Steps at the tail boundaries
# =============================================================================

def frequencies_from(steps, codes=range(7, 49)):
    """Frequencies of a tank whose capacitance rises by the given steps, in LSB of 5 fF."""
    capacitance = {codes[0]: 900e-15}
    for code in codes[:-1]:
        capacitance[code + 1] = capacitance[code] + 5e-15 * steps.get(code, 1.0)
    return {code: 1 / (2 * math.pi * math.sqrt(4e-9 * c)) for code, c in capacitance.items()}


def test_boundary_steps_known_answer():
    wide = {7: 0.86, 15: 1.12, 31: 0.95, 47: 1.0}
    found = model_sim.boundary_steps(frequencies_from(wide))
    mean = 1 + sum(size - 1 for size in wide.values()) / 41
    for code, size in wide.items():
        assert found[code] == pytest.approx(size / mean, abs=1e-9)
    assert found[7] < 1 < found[15]


def test_boundary_steps_need_every_code():
    frequencies = frequencies_from({})
    del frequencies[16]
    with pytest.raises(MeasureError, match="16"):
        model_sim.boundary_steps(frequencies)


def test_largest_steps_either_order():
    first = frequencies_from({20: 1.03, 43: 1.02}, range(64))
    second = frequencies_from({20: 1.02, 43: 1.03}, range(64))
    assert model_sim.largest_steps(first, 2) == [20, 43]
    assert model_sim.largest_steps(second, 2) == [43, 20]


def test_largest_steps_one_per_setting():
    table = frequencies_from({20: 1.03, 21: 1.02, 43: 1.01}, range(64))
    assert model_sim.largest_steps(table, 2) == [20, 43]


def test_largest_steps_leave_out_the_boundaries():
    table = frequencies_from({31: 1.2, 39: 1.1, 12: 1.01}, range(64))
    assert model_sim.largest_steps(table, 1) == [12]
    with pytest.raises(MeasureError):
        model_sim.largest_steps({code: table[code] for code in range(63)})


def test_placements_cover_the_fine_set():
    found = model_sim.placements(frequencies_from({35: 1.02}, range(64)))
    names = [name for name, _, _ in found]
    assert len(found) == len(set(names)) == 3 * 5 + 4 * 15
    assert ("step35_60", 35, 0.6) in found
    assert ("step35_42", 35, 0.42) in found
    assert ("step15_10", 15, 0.1) in found
    assert all(0 < fraction < 1 for _, _, fraction in found)


# =============================================================================
# Calibration by the band-select logic
# =============================================================================

def test_calibration_lands_at_the_placed_fraction(tmp_path):
    rows = model_sim.code_table(str(tmp_path), PARAMS)
    step = (rows[20][0] - rows[21][0]) / 1e6 * (2.44e9 / rows[20][0]) ** 3
    found = model_sim.calibrate(str(tmp_path), PARAMS, [model_sim.OWN, ("low", 20, 0.1), ("high", 20, 0.9)])
    assert set(found) == {("own", 0.0), ("low", 0.0), ("high", 0.0)}
    assert found[("low", 0.0)][0] == 20 and found[("high", 0.0)][0] == 21
    assert 0.05 * step < found[("low", 0.0)][1] < 0.15 * step
    assert -0.15 * step < found[("high", 0.0)][1] < -0.05 * step


def test_calibration_refuses_a_bad_placement(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.calibrate(str(tmp_path), PARAMS, [("beyond", 63, 0.5)])


def test_start_phase_moves_the_final_code(tmp_path):
    # At tt, 0.58 of step 52/53 ends on 53 from the first phase and on 52, the
    # farther code, with pd released 3/8 of a div4 period later. The period is
    # code 32's, near 2.59 GHz with the offset that puts 52/53 at 2.44 GHz.
    found = model_sim.calibrate(str(tmp_path), PARAMS, [("flip", 52, 0.58)], (0.0, 0.375))
    assert found[("flip", 0.0)][:2] == (53, pytest.approx(-2.8028, abs=1e-3))
    assert found[("flip", 0.375)][:2] == (52, pytest.approx(3.8706, abs=1e-3))
    assert found[("flip", 0.0)][2] == 0.0
    assert 0.375 * 1500 < found[("flip", 0.375)][2] < 0.375 * 1600


def test_start_phase_narrow_case(tmp_path):
    # 0.60 of step 20/21 ends on 20, 3.99 MHz off, only with pd released
    # 1.40 ns late, about a hundredth of a div4 period wide.
    found = model_sim.calibrate(str(tmp_path), PARAMS, [("narrow", 20, 0.6)], (0.0, 0.83))
    assert found[("narrow", 0.0)][:2] == (21, pytest.approx(-2.6593, abs=1e-3))
    assert found[("narrow", 0.83)][:2] == (20, pytest.approx(3.9889, abs=1e-3))
    assert found[("narrow", 0.83)][2] == pytest.approx(1402, abs=2)


# =============================================================================
# Read-outs
# =============================================================================

def test_parse_codes_needs_every_code():
    text = "\n".join(f"code {code} f_hz {2.6e9 - code * 6e6:.6e} amplitude_v 0.9" for code in range(63))
    with pytest.raises(MeasureError):
        model_sim.parse_codes(text)
    with pytest.raises(MeasureError):
        model_sim.parse_codes(text + "\ncode 63 f_hz 2.2e9 amplitude_v nan?")


CAL_LOG = ("calibration own phase 0.0000 delay_ps 0.0 code 26 f_hz 2.442076e+09 error_mhz 2.0761 cycles 885\n"
           "calibration step35_60 phase 0.0000 delay_ps 0.0 code 36 f_hz 2.435380e+09 error_mhz -4.6200 "
           "cycles 885\n"
           "calibration step35_60 phase 0.6250 delay_ps 1041.7 code 35 f_hz 2.446100e+09 error_mhz 6.1000 "
           "cycles 885\n"
           "calibrations done\n")
CAL_KEYS = [("own", 0.0), ("step35_60", 0.0), ("step35_60", 0.625)]


def test_parse_calibrations():
    found = model_sim.parse_calibrations(CAL_LOG, CAL_KEYS)
    assert found[("own", 0.0)] == (26, 2.0761, 0.0)
    assert found[("step35_60", 0.0)] == (36, -4.62, 0.0)
    assert found[("step35_60", 0.625)] == (35, 6.1, 1041.7)


@pytest.mark.parametrize("change", ["missing", "timeout", "unreadable", "twice", "other_phase", "unfinished"])
def test_parse_calibrations_refuses(change):
    lines = CAL_LOG.splitlines()
    if change == "missing":
        del lines[2]
    elif change == "timeout":
        lines[2] = "calibration step35_60 phase 0.6250 timeout code 32"
    elif change == "unreadable":
        lines[2] = lines[2].replace("delay_ps 1041.7", "delay_ps ?")
    elif change == "twice":
        lines.insert(2, lines[1])
    elif change == "other_phase":
        lines[2] = lines[2].replace("phase 0.6250", "phase 0.5000")
    else:
        del lines[3]
    with pytest.raises(MeasureError):
        model_sim.parse_calibrations("\n".join(lines), CAL_KEYS)


def test_worst_calibration_either_order():
    first = {"a": (26, 2.0), "b": (15, -3.5)}
    second = {"b": (15, -3.5), "a": (26, 2.0)}
    assert model_bench.worst(first) == (3.5, "b")
    assert model_bench.worst(second) == (3.5, "b")
    with pytest.raises(MeasureError):
        model_bench.worst({})


# =============================================================================
# Phase scan
# =============================================================================

def test_near_worst_within_one_count_either_order():
    first = {"a": (20, 2.95), "b": (21, -3.9), "c": (20, 2.85), "d": (20, -1.2)}
    second = dict(reversed(list(first.items())))
    assert model_bench.near_worst(first) == ["a", "b"]
    assert model_bench.near_worst(second) == ["b", "a"]
    assert model_bench.near_worst(first, margin=2.0) == ["a", "b", "c"]


@pytest.mark.parametrize("calibrations", [{}, {"a": (20, float("nan"))}, {"a": (20,)}, {"a": (20, "x")},
                                          {"a": None}, {"a": (20, 3.0), "b": (21, float("inf"))}])
def test_near_worst_refuses_empty_or_garbled(calibrations):
    with pytest.raises(MeasureError):
        model_bench.near_worst(calibrations)


def test_other_code_known_answer():
    assert model_bench.other_code(("p", 20, 0.6), (21, -2.66)) == pytest.approx(3.99)
    assert model_bench.other_code(("p", 20, 0.6), (20, 3.99)) == pytest.approx(2.66)
    assert model_bench.other_code(("p", 20, 0.25), (20, 1.5)) == pytest.approx(4.5)
    assert model_bench.other_code(("p", 20, 0.6), (22, -9.3)) is None
    assert model_bench.other_code(model_sim.OWN, (26, 0.8)) is None


def test_to_scan_keeps_only_placements_a_phase_can_raise():
    placements = [("own", -1, 0.0), ("s30", 58, 0.3), ("s44", 58, 0.44), ("s56", 58, 0.56), ("s58", 58, 0.58),
                  ("t58", 52, 0.58)]
    first = {"own": (26, 3.0), "s30": (58, 1.999), "s44": (58, 2.9349), "s56": (58, 3.739),
             "s58": (59, -2.8047), "t58": (52, 3.95)}
    # t58 is the worst and already on its farther code, and nothing else can pass it
    assert [name for name, _, _ in model_bench.to_scan(placements, first)] == ["own"]
    first["t58"] = (53, -2.8028)
    found = model_bench.to_scan(placements, first)
    assert [name for name, _, _ in found] == ["own", "s58", "t58"]
    found = model_bench.to_scan(list(reversed(placements)), dict(reversed(list(first.items()))))
    assert [name for name, _, _ in found] == ["t58", "s58", "own"]


def test_to_scan_needs_every_first_calibration():
    with pytest.raises(MeasureError):
        model_bench.to_scan([("s58", 58, 0.58)], {"s56": (58, 3.7)})
    with pytest.raises(MeasureError):
        model_bench.to_scan([("s58", 58, 0.58)], {})

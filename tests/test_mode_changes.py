# =============================================================================
# test_mode_changes.py
# Known-answer tests of the mode-change figures
# =============================================================================

import math

import numpy as np
import pytest

from baftank import mode_changes
from baftank.measure import MeasureError

F0 = 2.44e9
STEP = 2e-12
CHANGE = 16e-9
SPAN = 600e-9
DROP = 3.6e6
TAU = 200e-9


def recovering(drop=DROP, tau=TAU, stop=CHANGE + SPAN, reference=F0):
    """Sine whose frequency falls by drop at the change and recovers with a time constant."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    offset = np.where(time >= CHANGE, -drop * np.exp(-(time - CHANGE) / tau), 0.0)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum((reference + offset[:-1]) * STEP)])
    return time, 0.7 * np.sin(phase)


def mean_error(start, stop, drop=DROP, tau=TAU):
    """Exact mean of the frequency error over a window after the change."""
    a, b = start - CHANGE, stop - CHANGE
    return -drop * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


# =============================================================================
# Windows
# =============================================================================

def test_windows_meet_the_count_window():
    starts = mode_changes.window_starts(CHANGE, CHANGE + 1e-6)
    offsets = (starts - CHANGE) * 1e9
    assert offsets[0] == pytest.approx(1.0)
    assert np.any(np.isclose(offsets, 469.0))
    assert offsets[-1] + 4 == pytest.approx(997.0)
    assert np.allclose(np.diff(offsets), 4.0)


def test_windows_start_after_a_wakeup():
    starts = mode_changes.window_starts(0.1e-9, 400e-9, after=30.5e-9)
    assert (starts[0] - 0.1e-9) * 1e9 == pytest.approx(33.0)


def test_no_window_fits():
    with pytest.raises(MeasureError):
        mode_changes.window_starts(CHANGE, CHANGE + 3e-9)
    with pytest.raises(MeasureError):
        mode_changes.window_starts(CHANGE, CHANGE - 1e-9)


# =============================================================================
# Errors against the reference
# =============================================================================

def test_error_of_a_known_recovery():
    time, wave = recovering()
    starts = mode_changes.window_starts(CHANGE, time[-1])
    frequencies, errors = mode_changes.frequency_errors(time, wave, F0, starts)
    expected = np.array([mean_error(start, start + mode_changes.WINDOW) for start in starts])

    # Whole periods in a 4 ns window leave a part of a period unread, so the
    # reading is good to a few kHz on a 3.6 MHz drop
    assert errors == pytest.approx(expected, abs=20e3)
    assert errors[0] < -3.0e6
    assert frequencies == pytest.approx(F0 + errors)


def test_error_sign_and_scale_follow_the_reference():
    time, wave = recovering()
    starts = mode_changes.window_starts(CHANGE, time[-1])
    _, errors = mode_changes.frequency_errors(time, wave, F0, starts)
    _, doubled = mode_changes.frequency_errors(time, wave, F0 - DROP, starts)
    assert doubled - errors == pytest.approx(np.full(len(starts), DROP), abs=1)
    _, raised = mode_changes.frequency_errors(*recovering(drop=-DROP), F0, starts)
    assert raised == pytest.approx(-errors, abs=20e3)


def test_steady_signal_reads_no_error():
    time, wave = recovering(drop=0.0)
    starts = mode_changes.window_starts(CHANGE, time[-1])
    _, errors = mode_changes.frequency_errors(time, wave, F0, starts)
    assert np.max(np.abs(errors)) < 5e3


def test_silent_window_fails():
    time, wave = recovering()
    wave[time > CHANGE + 100e-9] = 0.0
    starts = mode_changes.window_starts(CHANGE, time[-1])
    with pytest.raises(MeasureError):
        mode_changes.frequency_errors(time, wave, F0, starts)


def test_reference_must_be_positive():
    time, wave = recovering()
    with pytest.raises(MeasureError):
        mode_changes.frequency_errors(time, wave, 0.0, [CHANGE])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_either_order(order):
    starts = np.array([CHANGE + 469e-9, CHANGE + 473e-9])
    values = np.array([-0.4e6, 0.9e6])
    index = np.array(order)
    worst, since = mode_changes.worst_error(starts[index], values[index], CHANGE + 469e-9)
    assert (worst, since) == (0.9e6, CHANGE + 473e-9)


def test_worst_error_ignores_windows_before_the_count():
    starts = CHANGE + np.array([1e-9, 465e-9, 469e-9])
    worst, _ = mode_changes.worst_error(starts, np.array([80e6, -5e6, -0.2e6]), CHANGE + 469e-9)
    assert worst == -0.2e6
    with pytest.raises(MeasureError):
        mode_changes.worst_error(starts, np.array([1.0, 2.0, 3.0]), CHANGE + 500e-9)


def printed(text, name):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, name
    return values[0]


def test_printed_figures_of_a_known_recovery(tmp_path, capsys):
    time, wave = recovering(stop=CHANGE + 1e-6)
    mode_changes.error_figures(tmp_path, time, wave, CHANGE, time[-1], {"frequency": F0, "drift_ppm": 3.0})
    text = capsys.readouterr().out
    at_count = mean_error(CHANGE + 469e-9, CHANGE + 473e-9)
    assert printed(text, "error_469ns_mhz") == pytest.approx(at_count / 1e6, abs=0.02)
    assert printed(text, "worst_after_469ns_mhz") == printed(text, "error_469ns_mhz")
    assert printed(text, "error_116ns_mhz") == pytest.approx(mean_error(CHANGE + 112e-9, CHANGE + 116e-9) / 1e6,
                                                             abs=0.02)
    assert printed(text, "error_end_mhz") == pytest.approx(mean_error(CHANGE + 993e-9, CHANGE + 997e-9) / 1e6,
                                                           abs=0.02)
    offsets, errors = mode_changes.read_errors(tmp_path / "mode_change.csv")
    assert len(offsets) == 249


def test_short_run_gives_no_count_figure(tmp_path, capsys):
    time, wave = recovering(stop=CHANGE + 40e-9)
    mode_changes.error_figures(tmp_path, time, wave, CHANGE, time[-1], {"frequency": F0, "drift_ppm": 3.0})
    text = capsys.readouterr().out
    assert "error_469ns_mhz" not in text
    assert "gives no error there" in text
    assert printed(text, "error_end_mhz") < -3.0


# =============================================================================
# Error file
# =============================================================================

def test_error_file_round_trip(tmp_path):
    path = tmp_path / "mode_change.csv"
    starts = CHANGE + np.array([1e-9, 5e-9])
    mode_changes.write_errors(path, CHANGE, starts, F0 + np.array([-3e6, -2e6]), np.array([-3e6, -2e6]))
    offsets, errors = mode_changes.read_errors(path)
    assert offsets == pytest.approx([1.0, 5.0])
    assert errors == pytest.approx([-3.0, -2.0])


def test_missing_or_garbled_error_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mode_changes.read_errors(tmp_path / "none.csv")
    path = tmp_path / "garbled.csv"
    path.write_text("start_ns,stop_ns,frequency_ghz,error_mhz\n1.0,5.0,2.44,x\n")
    with pytest.raises(MeasureError):
        mode_changes.read_errors(path)
    path.write_text("start_ns,stop_ns,frequency_ghz,error_mhz\n")
    with pytest.raises(MeasureError):
        mode_changes.read_errors(path)
    path.write_text("time,vd\n1,2\n")
    with pytest.raises(MeasureError):
        mode_changes.read_errors(path)


# =============================================================================
# Code nearest the target
# =============================================================================

def bank(code):
    """Tank of 4.17 nH with 5.5 fF a code over 0.88 pF."""
    return 1 / (2 * math.pi * math.sqrt(4.17e-9 * (0.88e-12 + 5.5e-15 * code)))


def reader(calls, frequency=bank):
    def read(codes):
        calls.append(list(codes))
        return {code: frequency(code) for code in codes}
    return read


@pytest.mark.parametrize("target", [2.44e9, 2.5e9, 2.3e9, bank(0) + 1e6, bank(63) - 1e6])
@pytest.mark.parametrize("start", [0, 16, 40, 63])
def test_nearest_code_is_found(target, start):
    calls = []
    code, found = mode_changes.nearest_code(reader(calls), target, start)
    assert code == min(range(64), key=lambda c: abs(bank(c) - target))
    assert all(found[c] == bank(c) for c in found)
    assert len(found) <= 7


def test_nearest_code_reads_each_code_once():
    calls = []
    mode_changes.nearest_code(reader(calls), 2.44e9, 16)
    read = [code for codes in calls for code in codes]
    assert len(read) == len(set(read))


def test_nearest_code_takes_the_lower_of_a_tie():
    middle = (bank(20) + bank(21)) / 2
    assert mode_changes.nearest_code(reader([]), middle, 16)[0] == 20


def test_frequency_rising_with_code_fails():
    with pytest.raises(MeasureError):
        mode_changes.nearest_code(reader([], lambda code: bank(63 - code)), 2.44e9, 16)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        mode_changes.nearest_code(lambda codes: {codes[0]: bank(codes[0])}, 2.44e9, 16)


# =============================================================================
# State at the end of a hold
# =============================================================================

RAW = """Title: hold
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tpd\tvoltage
\t2\txvco.xbank.bias5\tvoltage
\t3\tvsup#branch\tcurrent
Values:
 0\t1.0e-9
\t1.2
\t0.30
\t-1e-6
 1\t2.0e-9
\t1.2
\t0.25
\t-2e-6
"""


def test_raw_file_gives_last_voltages(tmp_path):
    path = tmp_path / "hold.raw"
    path.write_text(RAW)
    assert mode_changes.read_ascii_raw(path) == {"pd": 1.2, "xvco.xbank.bias5": 0.25}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("\t-2e-6\n", ""),
    lambda text: text.replace("0.25", "abc"),
    lambda text: text.replace("No. Variables: 4", "No. Variables: 5"),
    lambda text: text.split("Values:")[0],
])
def test_garbled_raw_file_fails(tmp_path, damage):
    path = tmp_path / "hold.raw"
    path.write_text(damage(RAW))
    with pytest.raises(MeasureError):
        mode_changes.read_ascii_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mode_changes.read_ascii_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("order", [("xvco.xbank.bias5", "xvco.tail"), ("xvco.tail", "xvco.xbank.bias5")])
def test_hold_error_finds_the_furthest_node(order):
    held = {"xvco.xbank.bias5": 0.30, "xvco.tail": 1.1989, "xvco.xtail.xen5_mid": -0.09, "pd": 1.2}
    settled = {"xvco.xbank.bias5": 0.0002, "xvco.tail": 1.19999, "xvco.xtail.xen5_mid": 1.15, "pd": 1.2}
    names = order + ("xvco.xtail.xen5_mid", "pd")
    error, node = mode_changes.hold_error({name: held[name] for name in names},
                                          {f"v({name})": settled[name] for name in names})
    assert node == "xvco.xbank.bias5"
    assert error == pytest.approx(0.2998)
    del held["xvco.xbank.bias5"], settled["xvco.xbank.bias5"]
    error, node = mode_changes.hold_error(held, settled)
    assert node == "xvco.tail"
    assert error == pytest.approx(1.09e-3)


def test_held_nodes_are_the_bank_and_the_macro_nets():
    assert mode_changes.held_node("xvco.xbank.xb5u3_na")
    assert mode_changes.held_node("xvco.bias")
    assert not mode_changes.held_node("xvco.xtail.xen5_mid")
    assert not mode_changes.held_node("n.xvco.xbank.x64.nr1#i2")
    assert not mode_changes.held_node("pd")


def test_bank_supply_floating_in_power_down_is_not_held():
    assert not mode_changes.held_node("xvco.xbank.nt0")
    assert not mode_changes.held_node("xvco.xbank.drive5")
    assert mode_changes.held_node("xvco.xbank.bias5")
    assert mode_changes.held_node("xvco.xbank.gate5")


def test_hold_error_needs_the_same_nodes():
    with pytest.raises(MeasureError):
        mode_changes.hold_error({"xvco.tail": 0.1}, {"xvco.tail": 0.1, "xvco.bias": 0.2})
    with pytest.raises(MeasureError):
        mode_changes.hold_error({"pd": 0.1}, {"pd": 0.1})


# =============================================================================
# Deck edits
# =============================================================================

DRIVE = [".param held=0", ".param release=100p", "vpd    pdsrc   0       pwl(0 {vdd*held} {release}",
         "+      {vdd*held} {release+100p} 0)", "rpd    pdsrc   pd      500", "vb5    b5src   0       {vdd*bit5}"]


def test_wave_replaces_the_element_and_its_continuation():
    lines = mode_changes.set_wave(DRIVE, "vpd", "pwl(0 0 1n {vdd})")
    assert lines[2] == "vpd pdsrc 0 pwl(0 0 1n {vdd})"
    assert lines[3] == "rpd    pdsrc   pd      500"
    assert len(lines) == len(DRIVE) - 1


def test_param_is_set_once():
    lines = mode_changes.set_param(DRIVE, "held", 1)
    assert lines[0] == ".param held=1"
    assert lines[1:] == DRIVE[1:]


@pytest.mark.parametrize("edit", [
    lambda: mode_changes.set_wave(DRIVE, "vb4", "0"),
    lambda: mode_changes.set_wave(DRIVE + ["vb5 x 0 1"], "vb5", "0"),
    lambda: mode_changes.set_param(DRIVE, "pd_at", 1),
    lambda: mode_changes.set_param(DRIVE + [".param held=1"], "held", 0),
])
def test_missing_or_repeated_target_fails(edit):
    with pytest.raises(MeasureError):
        edit()


def test_step_drives_only_the_changed_bits(monkeypatch):
    monkeypatch.setattr(mode_changes, "netlist", lambda code: [f"vb{bit} b{bit}src 0 {{vdd*bit{bit}}}"
                                                               for bit in range(6)])
    lines = mode_changes.step_lines(18, 17, 16e-9)
    changed = [line.split()[0] for line in lines if "pwl" in line]
    assert changed == ["vb0", "vb1"]
    assert "pwl(0.000000e+00 {vdd*0} 1.600000e-08 {vdd*0} 1.610000e-08 {vdd*1})" in lines[0]
    assert "1.610000e-08 {vdd*0})" in lines[1]
    assert [line.split()[0] for line in mode_changes.step_lines(32, 16, 16e-9) if "pwl" in line] == ["vb4", "vb5"]

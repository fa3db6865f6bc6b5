# =============================================================================
# test_reduce.py
# Quiet-net folding of an extracted netlist
# =============================================================================

import pytest

from baftank import reduce

NETLIST = """* bank, extracted by Magic
.subckt bank la lb gate vss
X0 na gate nb vss sg13_lv_nmos w=4u l=0.13u
X1 la na cap_cmim w=3u l=3u
X2 na gate vss rhigh w=0.5u l=100u
Rfloat0 net_1 0 1e15
C0 la gate 2e-15
C1 gate la 1e-15
C2 la lb 3e-15
C3 gate net_1 4e-15
C4 net_1 vss 5e-15
C5 na net_1 6e-15
.ends
"""


def fold(tmp_path, text=NETLIST, quiet="gate|vss|net_.*"):
    path = tmp_path / "bank.spice"
    path.write_text(text)
    lines, before, after = reduce.reduce(path, "bank", quiet)
    caps = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Cr"):
            caps[tuple(words[1:3])] = float(words[3])
    return lines, before, after, caps


def test_quiet_ends_go_to_ground_and_values_add(tmp_path):
    lines, before, after, caps = fold(tmp_path)
    assert before == pytest.approx(21e-15)
    assert after == pytest.approx(before)
    assert caps[("la", "vss")] == pytest.approx(3e-15)
    assert caps[("la", "lb")] == pytest.approx(3e-15)
    assert caps[("na", "vss")] == pytest.approx(6e-15)
    assert caps[("gate", "vss")] == pytest.approx(4e-15)
    assert caps[("net_1", "vss")] == pytest.approx(5e-15)
    assert sum(line.startswith("X") for line in lines) == 3
    assert any(line.startswith("Rfloat0") for line in lines)


def test_loud_net_is_kept(tmp_path):
    _, _, _, caps = fold(tmp_path, quiet="vss")
    assert caps[("gate", "la")] == pytest.approx(3e-15)
    assert caps[("gate", "net_1")] == pytest.approx(4e-15)


def test_quiet_net_on_a_mim_is_refused(tmp_path):
    with pytest.raises(reduce.ReduceError):
        fold(tmp_path, quiet="na|vss")


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(tmp_path / "none.spice", "bank", "vss")
    with pytest.raises(reduce.ReduceError):
        fold(tmp_path, NETLIST.replace("C2 la lb 3e-15", "C2 la lb three"))
    with pytest.raises(reduce.ReduceError):
        fold(tmp_path, NETLIST.replace(".subckt bank", ".subckt other"))
    assert reduce.main([str(tmp_path / "none.spice"), "bank", "--quiet", "vss", "-o", str(tmp_path / "out")]) == 1

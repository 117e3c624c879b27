# =============================================================================
# tests/test_fingers.py
# Finger merging of extracted netlists
# =============================================================================

import pytest

from cavrange import fingers

NETLIST = """* stage, extracted
.subckt cell a b c vdd vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a c cap_cmim l=9.1u w=9.1u
Cw0 a b 1.5e-16
.ends
""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if "sg13_lv" in line}


def test_fingers_of_one_device_merge_with_their_junctions():
    merged, count, kept = fingers.merge(NETLIST)
    assert (count, kept) == (4, 3)
    words = dict(word.split("=") for word in devices(merged)["X0"].split()[6:])
    assert devices(merged)["X0"].split()[1:4] == ["a", "g", "s"]
    assert float(words["w"]) == pytest.approx(4e-6)
    assert words["ng"] == "2"
    assert float(words["ad"]) == pytest.approx(2e-12)
    assert float(words["as"]) == pytest.approx(5e-12)
    assert float(words["pd"]) == pytest.approx(8e-6)
    assert float(words["ps"]) == pytest.approx(14e-6)


def test_other_terminals_or_lengths_stay_apart_and_other_lines_are_kept():
    merged, _, _ = fingers.merge(NETLIST)
    assert set(devices(merged)) == {"X0", "X2", "X3"}
    assert "X4 a c cap_cmim l=9.1u w=9.1u" in merged
    assert "Cw0 a b 1.5e-16" in merged
    assert merged[-1] == ".ends"


def test_numbers_keep_their_suffixes():
    assert fingers.number("15.8u") == pytest.approx(15.8e-6)
    assert fingers.number("2meg") == pytest.approx(2e6)
    assert fingers.number("1.5e-16") == pytest.approx(1.5e-16)


def test_garbled_device_fails():
    with pytest.raises(fingers.NetlistError, match="not a number"):
        fingers.merge(["X0 a g s vss sg13_lv_nmos w=2x l=0.13u"])
    with pytest.raises(fingers.NetlistError, match="has no w"):
        fingers.merge(["X0 a g s vss sg13_lv_nmos l=0.13u"])


def test_netlist_without_transistors_fails():
    with pytest.raises(fingers.NetlistError, match="no transistor"):
        fingers.merge(["* empty", ".subckt cell a", ".ends"])

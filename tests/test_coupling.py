# =============================================================================
# tests/test_coupling.py
# Summing-node cross-coupling from an extracted netlist
# =============================================================================

import pytest

from cavrange.coupling import NetlistError, cross_coupling_ff

NETLIST = """* stage1, extracted
C1 xcap_bsp sumn 0.02f
C2 sumn xcap_bfp 1.5e-17
C3 xcap_bsn sump 40a
C4 sump vssa 90f
C5 xcap_bsp sump 3f
"""


def test_larger_side_is_taken():
    assert cross_coupling_ff(NETLIST) == pytest.approx(0.040)
    swapped = NETLIST.replace("40a", "10a").replace("0.02f", "0.2f")
    assert cross_coupling_ff(swapped) == pytest.approx(0.215)


def test_same_side_coupling_is_left_out():
    assert cross_coupling_ff(NETLIST.replace("3f", "300f")) == pytest.approx(0.040)


def test_missing_summing_node_fails():
    with pytest.raises(NetlistError, match="sump"):
        cross_coupling_ff("C1 xcap_bsp sumn 1f\n")


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        cross_coupling_ff(NETLIST.replace("40a", "4x0"))

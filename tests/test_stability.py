# =============================================================================
# tests/test_stability.py
# Opening each stage's loop for the stability bench
# =============================================================================

from pathlib import Path

import pytest

from cavrange.modelbench import BenchError, subcircuits
from cavrange.stability import CASES, analyses, cases, opened

ROOT = Path(__file__).resolve().parent.parent

FLAT = """.subckt stage1 inp inn outp outn vdda vssa
X1 xota_foldn sump xota_tail xota_tail sg13_lv_pmos w=8u l=0.5u
X2 xota_foldp sumn xota_tail xota_tail sg13_lv_pmos w=8u l=0.5u
X3 sump pe vsum vssa sg13_lv_nmos w=4u l=0.13u
X4 vdda hib hi vdda sg13_lv_pmos w=6u l=0.13u
X5 lob pa vdda vdda sg13_lv_pmos w=4u l=0.13u
X6 vcm hi xcap_bsp vssa sg13_lv_nmos w=15u l=0.13u
X7 lo lob vssa vssa sg13_lv_nmos w=3u l=0.13u
X8 hib pa vdda vdda sg13_lv_pmos w=4u l=0.13u
X9 sump xcap_bsp cap_cmim l=9.1u w=9.1u
Cw1 sump vssa 36f
.ends stage1
"""


def test_flat_stage_moves_gates_and_decision_drivers_only():
    ports, lines = subcircuits(FLAT)["stage1"]
    text = opened("stage1", ports, lines)
    assert text.startswith(".subckt stage1_loop inp inn outp outn vdda vssa\n")
    assert "X1 xota_foldn sump_g xota_tail xota_tail sg13_lv_pmos w=8u l=0.5u" in text
    assert "X2 xota_foldp sumn_g xota_tail xota_tail sg13_lv_pmos" in text
    # the top-plate switch and the capacitors stay on the summing node
    assert "X3 sump pe vsum vssa" in text and "X9 sump xcap_bsp cap_cmim" in text and "Cw1 sump vssa 36f" in text
    assert "X4 vdda hib hi_drive vdda" in text and "X7 lo_drive lob vssa vssa" in text
    # a gain switch keeps its gate on hi
    assert "X6 vcm hi xcap_bsp vssa" in text


def test_schematic_stage_moves_ota_inputs_and_decision_outputs():
    ports, lines = subcircuits((ROOT / "spice/stage2.spice").read_text())["stage2"]
    text = opened("stage2", ports, lines)
    assert "xota sumn_g sump_g outp outn vcm ib ps psb pa pab vdda vssa ota2" in text
    assert "xdec qhi qlob pa g hi_drive hib_drive lo_drive lob_drive vdda vssa decision" in text
    assert "cwsp sump vssa 10f" in text.replace("  ", " ")


def test_stage_without_ota_gates_fails():
    ports, lines = subcircuits(FLAT.replace(" sump xota_tail", " sumx xota_tail")
                                   .replace(" sumn xota_tail", " sumy xota_tail"))["stage1"]
    with pytest.raises(BenchError, match="0 OTA gates"):
        opened("stage1", ports, lines)


def test_deck_holds_six_cases_in_order():
    source = (ROOT / "benches/stability.sp").read_text().split("\n", 1)[1]
    common, blocks, options = cases(source)
    assert list(blocks) == list(CASES)
    assert "vdda vdda 0 dc {vdd}" in common and "\n* ota1, high gain" not in common
    assert options.strip().splitlines()[-1].startswith(".options")
    for case, block in blocks.items():
        assert f"x{case} " in block and f"vbp{case} " in block and f"icm{case} " in block
        assert ".options" not in block


def test_missing_case_fails():
    source = (ROOT / "benches/stability.sp").read_text().split("\n", 1)[1]
    with pytest.raises(BenchError, match="does not hold the cases"):
        cases(source.replace("* ota2, unity gain", "* ota2 at gain one"))


def test_analyses_name_every_figure_of_the_case():
    text = analyses("2l")
    assert "-4*i(vcr2)" in text and "alter iin2l acmag = -1" in text
    for name in ("pm_dm_2l", "f_dm_mhz_2l", "pm_tv_2l", "pm_cm_2l", "cm_settle_ns_2l"):
        assert f"print {name}" in text or f" {name}" in text.split("print", 1)[1]

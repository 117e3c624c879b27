# =============================================================================
# tests/test_area.py
# Area estimate from netlists and drawn bounding box
# =============================================================================

from pathlib import Path

import pytest

from cavrange import area

CASES = Path(__file__).resolve().parent / "cases" / "area"


def test_device_areas_add_up_through_the_hierarchy():
    own, children = area.read_netlists(CASES)
    leaf = area.block_devices("leaf", own, children)
    assert (leaf.mos_um2, leaf.cap_um2, leaf.res_um2, leaf.count) == pytest.approx((4.0, 100.0, 5.0, 4))
    parent = area.block_devices("parent", own, children)
    assert parent.estimate_um2 == pytest.approx(2 * (area.MOS_LAYOUT_FACTOR * 4.0 + 105.0))
    assert area.top_instances("parent", children) == {"leaf": 2}


@pytest.mark.parametrize("old, new", [("w=10u l=10u", "w=10u"), ("w=2u", "w=two")])
def test_garbled_netlist_fails(tmp_path, old, new):
    (tmp_path / "blocks.spice").write_text((CASES / "blocks.spice").read_text().replace(old, new))
    with pytest.raises(area.AreaError):
        area.read_netlists(tmp_path)


def test_missing_block_and_netlists_fail(tmp_path):
    own, children = area.read_netlists(CASES)
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.block_devices("stage9", own, children)
    with pytest.raises(area.AreaError, match="no .spice"):
        area.read_netlists(tmp_path)


def test_drawn_area_is_the_bounding_box(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("stage1")
    cell.add(gdstk.rectangle((0, 0), (40, 10)), gdstk.rectangle((30, -5), (50, 2)))
    library.write_gds(tmp_path / "stage1.gds")
    size, width, height = area.drawn_area_um2(tmp_path / "stage1.gds")
    assert (size, width, height) == pytest.approx((50 * 15, 50, 15))
    with pytest.raises(area.AreaError, match="no cell"):
        area.drawn_area_um2(tmp_path / "stage1.gds", "stage2")
    with pytest.raises(area.AreaError, match="missing"):
        area.drawn_area_um2(tmp_path / "none.gds")

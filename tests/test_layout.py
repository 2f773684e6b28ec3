# ============================================================================
# test_layout.py        gate matching, compaction and drawing
# ============================================================================

import time

import klayout.db as kdb
import pytest

from pecan import build, cell, layout, stick
from conftest import CASES, ROOT


def draw(row, table, module=ROOT / "cells", name="pecan_hv_inv_1", diagram=None, text=None):
    source = cell.load(module, name)
    if text is None:
        text = (diagram or module / f"{name}.stick").read_text()
    return layout.draw(stick.parse(text, row, name=name), source, row, table)


def shapes(drawn, name):
    index = drawn.layout.layer(*layout.LAYERS[name])
    cell_ = drawn.layout.top_cell()
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.dbox for shape in cell_.shapes(index).each()))


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

def test_inverter_fits_three_sites(row, table):
    drawn = draw(row, table)
    assert drawn.sites == 3
    assert drawn.width == pytest.approx(1.44)
    assert drawn.columns[1] == pytest.approx(0.72)
    assert drawn.crossings["A"] == pytest.approx((0.72, 2.10))


def test_tap_fits_two_sites(row, table):
    drawn = draw(row, table, name="pecan_hv_tap_1")
    assert drawn.sites == 2
    left, right = [box for box in shapes(drawn, "pSD") if box[1] == pytest.approx(2.06)]
    assert left[2] - left[0] == pytest.approx(table["pSD.a"])
    assert right[2] - right[0] == pytest.approx(table["pSD.a"])


def test_whole_library_draws_fast(tmp_path):
    start = time.perf_counter()
    build.build(ROOT, tmp_path)
    assert time.perf_counter() - start < 10


def test_patched_table_moves_contacts(row, patched_table):
    plain = draw(row, patched_table())
    wider = draw(row, patched_table(Cnt_f=0.13))
    assert shapes(plain, "Cont") != shapes(wider, "Cont")


# ----------------------------------------------------------------------------
# Refused sources
# ----------------------------------------------------------------------------

def test_gate_without_device_refused(row, table):
    with pytest.raises(layout.LayoutError, match="no pmos device"):
        draw(row, table, diagram=CASES / "unmatched_gate.stick")


def test_gate_with_two_devices_refused(row, table):
    with pytest.raises(layout.LayoutError, match=r"more than one device \(mp, mp_twin\)"):
        draw(row, table, module=CASES / "doubled", diagram=ROOT / "cells" / "pecan_hv_inv_1.stick")


def test_finger_count_mismatch_refused(row, table):
    with pytest.raises(layout.LayoutError, match="2 finger"):
        draw(row, table, module=CASES / "fingers", diagram=ROOT / "cells" / "pecan_hv_inv_1.stick")


def test_pin_off_its_metal_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_inv_1.stick").read_text().replace("pin     A      5",
                                                                          "pin     A      8")
    with pytest.raises(layout.LayoutError, match="pin A on track 8 covers no crossing"):
        draw(row, table, text=text)


def test_missing_module_refused(row, table, tmp_path):
    with pytest.raises(cell.CellError, match="Hdl21 module missing"):
        cell.load(tmp_path, "pecan_hv_inv_1")


# ----------------------------------------------------------------------------
# Metal1 wires
# ----------------------------------------------------------------------------

def draw_nand2(row, table, wire="wire    Y      3      3      5"):
    text = (CASES / "series" / "case_nand2.stick").read_text()
    return draw(row, table, module=CASES / "series", name="case_nand2",
                text=text.replace("wire    Y      3      3      5", wire))


def test_wire_joins_output_columns(row, table):
    drawn = draw_nand2(row, table)
    left, right = drawn.columns[2], drawn.columns[4]
    bars = [box for box in drawn.metal["Y"]
            if box.left <= left and box.right >= right and box.bottom <= 1.26 <= box.top]
    assert bars


def test_wire_across_other_net_refused(row, table):
    with pytest.raises(layout.LayoutError, match="closer than M1.b to VDD"):
        draw_nand2(row, table, wire="wire Y 8 3 5")

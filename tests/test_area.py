# ============================================================================
# test_area.py        cell area against the area rows
# ============================================================================

import pytest

from pecan import area
from conftest import ROOT

LIMITS = """
[[spec]]
name   = "inv_1_area"
figure = "pecan_hv_inv_1.area_um2"
max    = 9.68

[[spec]]
name   = "nand2_1_area"
figure = "pecan_hv_nand2_1.area_um2"
max    = 14.52
"""


def lef(width):
    return f"MACRO pecan_hv_inv_1\n  CLASS CORE ;\n  SIZE {width} BY 5.040 ;\nEND pecan_hv_inv_1\n"


def run(tmp_path, limits, lef_text):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "cells.lef").write_text(lef_text)
    return area.judge(tmp_path / "limits.toml", tmp_path / "cells.lef")


def test_four_sites_meet_inverter_row(tmp_path):
    results, unbuilt = run(tmp_path, LIMITS, lef("1.920"))
    assert [(r.row, r.area, r.passed) for r in results] == [("inv_1_area", 9.6768, True)]
    assert unbuilt == ["nand2_1_area"]


def test_just_past_inverter_row(tmp_path):
    results, _ = run(tmp_path, LIMITS, lef("1.925"))
    assert results[0].area == pytest.approx(9.702)
    assert not results[0].passed


def test_garbled_size_refused(tmp_path):
    with pytest.raises(area.AreaError, match="SIZE of pecan_hv_inv_1"):
        run(tmp_path, LIMITS, lef("1.9x"))


def test_missing_lef_refused(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(area.AreaError, match="LEF missing"):
        area.judge(tmp_path / "limits.toml", tmp_path / "none.lef")


def test_limits_without_area_rows_refused(tmp_path):
    with pytest.raises(area.AreaError, match="no area rows"):
        run(tmp_path, "kind = 'cells'\n", lef("1.440"))


def test_committed_library_meets_area_rows():
    results, _ = area.judge(ROOT / "signoff" / "pecan.limits.toml", ROOT / "lef" / "pecan_hv.lef")
    assert results and all(result.passed for result in results)

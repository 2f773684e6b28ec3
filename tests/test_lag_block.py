# ============================================================================
# test_lag_block.py        flow settings and the routed lag block
# ============================================================================

import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "blocks" / "lag"))
import settings  # noqa: E402
import spares  # noqa: E402

LAG = ROOT / "blocks" / "lag"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "lag" / "base"
PLACED = CASES / "lag" / "lag_top_placed.txt"
OVERRIDDEN = ["PLACE_SITE", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT",
              "MIN_BUF_CELL_AND_PORTS", "ABC_DRIVER_CELL"]


def result(name):
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: make block runs before the unit tests")
    return path


# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------

def block_copy(tmp_path, edit=None):
    """The block's Makefile, config.mk and repair.mk in a project folder of their own."""
    folder = tmp_path / "blocks" / "lag"
    folder.mkdir(parents=True)
    shutil.copy(LAG / "Makefile", folder)
    shutil.copy(LAG / "repair.mk", folder)
    text = (LAG / "config.mk").read_text()
    (folder / "config.mk").write_text(edit(text) if edit else text)
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return folder


def test_settings_print_library_values(capsys):
    assert settings.main([]) == 0
    assert f"lag settings: PASS {len(settings.EXPECTED) + 1} variables" in capsys.readouterr().out


@pytest.mark.parametrize("variable", OVERRIDDEN)
def test_platform_value_fails(variable, tmp_path, capsys):
    def plain(text):
        old = f"override export {variable} "
        assert old in text
        return text.replace(old, f"export {variable} ")
    folder = block_copy(tmp_path, plain)
    assert settings.main(["--folder", str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"lag settings: FAIL {variable} is ")


def test_copy_passes(tmp_path):
    assert settings.main(["--folder", str(block_copy(tmp_path))]) == 0


def test_missing_file_variable_fails(tmp_path, capsys):
    def other_lef(text):
        return text.replace("/lef/pecan_hv.lef", "/lef/other.lef")
    assert settings.main(["--folder", str(block_copy(tmp_path, other_lef))]) == 1
    assert "SC_LEF is " in capsys.readouterr().out


def test_missing_cell_gds_fails():
    values = {"GDS_FILES": "/p/build/gds/pecan_hv_inv_1.gds"}
    expected = {"GDS_FILES": ["/build/gds/pecan_hv_inv_1.gds", "/build/gds/pecan_hv_tap_1.gds"]}
    assert settings.problems(values, expected) == [
        "GDS_FILES is '/p/build/gds/pecan_hv_inv_1.gds', not the 2 files of the library"]


def test_missing_makefile_fails(tmp_path, capsys):
    (tmp_path / "blocks" / "lag").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "pecan_hv_inv_1.stick", tmp_path / "cells")
    assert settings.main(["--folder", str(tmp_path / "blocks" / "lag")]) == 1
    assert "lag settings: FAIL make print failed" in capsys.readouterr().out


def test_garbled_print_fails(tmp_path):
    folder = tmp_path / "blocks" / "lag"
    folder.mkdir(parents=True)
    (folder / "Makefile").write_text("print-%:\n\t@echo 'no colon here'\n")
    with pytest.raises(settings.SettingError, match="does not parse"):
        settings.printed(folder, ["PLACE_SITE"])


# ----------------------------------------------------------------------------
# Placed database
# ----------------------------------------------------------------------------

def placed(text):
    return spares.placed_problems(spares.read_def(text, PLACED.name))


def test_crafted_def_passes():
    assert placed(PLACED.read_text()) == []


@pytest.mark.parametrize("cell", spares.PHYSICAL)
def test_missing_physical_cell_fails(cell):
    text = PLACED.read_text()
    lines = [line for line in text.splitlines() if f" {cell} " not in line]
    removed = len(text.splitlines()) - len(lines)
    text = "\n".join(lines).replace("COMPONENTS 22 ;", f"COMPONENTS {22 - removed} ;")
    assert placed(text) == [f"no {cell} placed"]


def test_missing_spare_placement_fails():
    text = PLACED.read_text().replace("    - spare_buf_1 pecan_hv_buf_1 + PLACED ( 36480 20160 ) N ;\n",
                                      "").replace("COMPONENTS 22 ;", "COMPONENTS 21 ;")
    assert placed(text) == ["spare_buf_1 (pecan_hv_buf_1) not placed"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("COMPONENTS 22 ;", "COMPONENTS 23 ;"), "22 components, 23 declared"),
    (lambda text: text.replace("COMPONENTS 22 ;", "COMPONENTS many ;"), "does not parse"),
    (lambda text: text.replace("END COMPONENTS\n", ""), "not closed"),
    (lambda text: text.replace("COMPONENTS 22 ;\n", ""), "no COMPONENTS section"),
    (lambda text: text.replace("    - spare_inv_1 pecan_hv_inv_1", "    spare_inv_1 pecan_hv_inv_1"),
     "does not parse"),
])
def test_garbled_def_fails(edit, message):
    with pytest.raises(spares.SpareError, match=message):
        spares.read_def(edit(PLACED.read_text()))


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

def test_synthesised_block_holds_spares(capsys):
    assert spares.main([str(result("1_2_yosys.v"))]) == 0
    assert "lag spares: PASS 14 spare instances" in capsys.readouterr().out


def test_final_block_holds_spares_taps_and_fill(capsys):
    assert spares.main([str(result("6_final.v")), "--def", str(result("6_final.def"))]) == 0
    out = capsys.readouterr().out
    assert "lag spares: PASS 14 spare instances" in out
    assert all(cell in out.splitlines()[-1] for cell in spares.PHYSICAL)


def test_final_netlist_leaves_out_physical_cells():
    instances, _ = spares.read(result("6_final.v").read_text())
    assert not set(spares.cell_counts(instances)) & set(spares.PHYSICAL)


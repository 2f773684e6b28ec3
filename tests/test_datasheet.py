# ============================================================================
# test_datasheet.py        figures and table of the cell datasheet
# ============================================================================

import shutil

import pytest

from pecan import datasheet, liberty_reader
from pecan.datasheet import DatasheetError
from conftest import CASES, ROOT, pdk_root

PECAN = CASES / "datasheet" / "pecan_hv_small.lib"
PECAN_FF = CASES / "datasheet" / "pecan_hv_small_ff.lib"
KIT_SMALL = CASES / "datasheet" / "sg13g2_small.lib"
LIMITS = CASES / "datasheet" / "corners.limits.toml"
PAIRS = {name: pair for pair in datasheet.PAIRS for name in (pair.cell, pair.kit_cell)}


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


def figures(path, cell):
    pair = PAIRS[cell]
    return datasheet.Library(path).figures(cell, pair.output, pair.related, pair.timing_type)


def header(text):
    return liberty_reader.parse(f"library (units) {{\n{text}\n}}\n", source="units.lib")


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("attribute, text, symbol, factor", [
    ("time_unit",          "1ns",   "s", 1000),
    ("time_unit",          "10ps",  "s", 10),
    ("leakage_power_unit", "1pW",   "W", 1),
    ("leakage_power_unit", "1nW",   "W", 1000),
    ("leakage_power_unit", "100uW", "W", 100_000_000),
])
def test_unit_factor(attribute, text, symbol, factor):
    library = header(f'{attribute} : "{text}";')
    assert datasheet.unit(library, attribute, symbol) == factor


@pytest.mark.parametrize("text, factor", [("1, pf", 1000), ("1,ff", 1)])
def test_load_unit_factor(text, factor):
    assert datasheet.load_unit(header(f"capacitive_load_unit ({text});")) == factor


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";',           'time_unit : "1min";',
     "time_unit is '1min', not a unit that the datasheet knows"),
    ('time_unit : "1ns";',           'time_unit : "1nW";',
     "time_unit is '1nW', not a unit"),
    ('time_unit : "1ns";',           '',
     "library pecan_hv_small has no time_unit"),
    ('leakage_power_unit : "1pW";',  'leakage_power_unit : "1pJ";',
     "leakage_power_unit is '1pJ', not a unit"),
    ('leakage_power_unit : "1pW";',  '',
     "library pecan_hv_small has no leakage_power_unit"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, nf);',
     "capacitive_load_unit is \\(1, nf\\), not a unit"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (0, pf);',
     "capacitive_load_unit is \\(0, pf\\), not a unit"),
    ('capacitive_load_unit (1, pf);', '',
     "library pecan_hv_small has no capacitive_load_unit"),
])
def test_unknown_or_missing_unit_refused(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.Library(edited(tmp_path, PECAN, old, new))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_area_of_twelve_sites():
    # 12 sites x 0.48 um x 5.04 um = 5.76 um x 5.04 um = 29.0304 um2
    assert figures(PECAN, "pecan_hv_xor2_1").area == pytest.approx(12 * 0.48 * 5.04, rel=1e-9)


@pytest.mark.parametrize("cell, capacitance, pin", [
    ("pecan_hv_nand2_1", 6.2,  "A"),       # A 0.0062 pF, B 0.0057 pF
    ("pecan_hv_xor2_1",  13.5, "B"),       # A 0.0131 pF, B 0.0135 pF
])
def test_largest_input_capacitance_in_either_order(cell, capacitance, pin):
    found = figures(PECAN, cell)
    assert (found.capacitance, found.pin) == (pytest.approx(capacitance, rel=1e-9), pin)


@pytest.mark.parametrize("cell, delay", [
    ("pecan_hv_inv_1",   75.0),            # rise 0.075 ns, fall 0.053 ns
    ("pecan_hv_nand2_1", 90.0),            # rise 0.07 ns, fall 0.09 ns
])
def test_greater_of_rise_and_fall_in_either_order(cell, delay):
    assert figures(PECAN, cell).delay == pytest.approx(delay, rel=1e-9)


def test_timing_groups_with_when_set_aside():
    # The groups with when hold 0.3 and 0.31 ns, the one without 0.17 and 0.16 ns.
    assert figures(PECAN, "pecan_hv_xor2_1").delay == pytest.approx(170.0, rel=1e-9)


def test_flipflop_delay_from_clock_edge():
    assert figures(PECAN, "pecan_hv_dffr_1").delay == pytest.approx(370.0, rel=1e-9)
    assert figures(KIT_SMALL, "sg13g2_dfrbp_1").pin == "RESET_B"


def test_leakage_of_1nw_library_against_1pw_library():
    # 0.5 in units of 1pW is 0.5 pW, and 0.063 in units of 1nW is 0.063 x 1000 = 63 pW.
    assert figures(PECAN, "pecan_hv_inv_1").leakage == pytest.approx(0.5, rel=1e-9)
    assert figures(KIT_SMALL, "sg13g2_inv_1").leakage == pytest.approx(63.0, rel=1e-9)


def test_small_kit_delay_between_points():
    # 0.1 ns is a third of the way from 0.05 to 0.2 ns, 0.006 pF halfway from
    # 0.002 to 0.01 pF.
    #   rise at 0.05 ns   (0.03 + 0.07) / 2         = 0.05
    #   rise at 0.2 ns    (0.06 + 0.12) / 2         = 0.09
    #   rise              0.05 + (0.09 - 0.05) / 3  = 0.0633333 ns
    #   fall              0.035 + (0.065 - 0.035) / 3 = 0.045 ns
    assert figures(KIT_SMALL, "sg13g2_inv_1").delay == pytest.approx(190 / 3, rel=1e-9)


def test_table_point_in_ps_and_ff(tmp_path):
    path = KIT_SMALL
    for old, new in (('time_unit : "1ns";',           'time_unit : "1ps";'),
                     ('index_1 ("0.05, 0.2");',       'index_1 ("50, 200");'),
                     ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"),
                     ('index_2 ("0.002, 0.01");',     'index_2 ("2, 10");')):
        path = edited(tmp_path, path, old, new)

    # The same table point, now read at 100 ps and 6 fF, with values in ps and fF
    found = figures(path, "sg13g2_inv_1")
    assert found.delay == pytest.approx(190 / 3 / 1000, rel=1e-9)
    assert found.capacitance == pytest.approx(0.0029, rel=1e-9)


def test_kit_delay_by_hand():
    kit = datasheet.Library(pdk_root() / datasheet.KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib")
    cell = kit.group.one("cell", "sg13g2_inv_1")
    rise = kit.arc(cell, "Y", "A", "combinational").one("cell_rise")

    # Four entries around 0.1 ns and 0.006 pF
    index_1, index_2, values = liberty_reader.table(rise)
    assert (index_1[1:3], index_2[0:2]) == ([0.0966, 0.174], [0.001, 0.0234])
    assert [row[0:2] for row in values[1:3]] == [[0.0398334, 0.127379],
                                                 [0.0494593, 0.16103]]

    # t = (0.1 - 0.0966) / (0.174 - 0.0966)    = 0.0034 / 0.0774 = 0.0439276486
    # u = (0.006 - 0.001) / (0.0234 - 0.001)   = 0.005 / 0.0224  = 0.2232142857
    # at 0.0966 ns  0.0398334 + 0.0875456 * u = 0.0593748286
    # at 0.174 ns   0.0494593 + 0.1115707 * u = 0.0743634741
    # at 0.1 ns     0.0593748286 + 0.0149886455 * t = 0.0600332445 ns
    assert kit.point(cell, rise) == pytest.approx(60.0332445, rel=1e-6)


def test_buffer_delay_and_capacitance():
    # The pecan_hv table gives rise 0.14 ns and fall 0.15 ns at its first entry.
    # The kit's gives rise 0.075 + (0.105 - 0.075) / 3 = 0.085 ns and fall
    # 0.065 + (0.095 - 0.065) / 3 = 0.075 ns.
    found, kit = figures(PECAN, "pecan_hv_buf_1"), figures(KIT_SMALL, "sg13g2_buf_1")
    assert (found.delay, found.capacitance, found.pin) == (pytest.approx(150.0, rel=1e-9),
                                                           pytest.approx(4.9, rel=1e-9), "A")
    assert kit.delay == pytest.approx(85.0, rel=1e-9)


@pytest.mark.parametrize("path, cell, area, leakage", [
    (PECAN,     "pecan_hv_tiehi", 7.2576, 0.004),
    (PECAN,     "pecan_hv_tielo", 7.2576, 0.006),
    (KIT_SMALL, "sg13g2_tiehi",   7.2576, 58.0),       # 0.058 nW
    (KIT_SMALL, "sg13g2_tielo",   7.2576, 60.5),
])
def test_tie_cell_has_area_and_leakage_and_nothing_else(path, cell, area, leakage):
    found = figures(path, cell)
    assert (found.area, found.leakage) == (pytest.approx(area), pytest.approx(leakage))
    assert (found.capacitance, found.pin, found.delay) == (None, None, None)
    assert datasheet.row(found)[2:4] == ["n/a", "n/a"]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_kit_cell_refused(tmp_path):
    path = edited(tmp_path, KIT_SMALL, "cell (sg13g2_xor2_1)", "cell (sg13g2_xnor2_1)")
    with pytest.raises(DatasheetError, match="library sg13g2_small holds no cell "
                                             "sg13g2_xor2_1, one expected"):
        figures(path, "sg13g2_xor2_1")


@pytest.mark.parametrize("cell, old, new, message", [
    ("pecan_hv_xor2_1",
     "timing_sense : non_unate;",
     'timing_sense : non_unate;\n        when : "B";',
     "pecan_hv_xor2_1 has no combinational timing groups from A to X without when"),
    ("pecan_hv_xor2_1",
     'when : "B";', "",
     "pecan_hv_xor2_1 has 2 combinational timing groups from A to X without when, "
     "one expected"),
    ("pecan_hv_dffr_1",
     "timing_type : rising_edge;", "timing_type : falling_edge;",
     "pecan_hv_dffr_1 has no rising_edge timing groups from CLK to Q"),
    ("pecan_hv_inv_1",
     'cell_fall (delay_2x2) {\n          values ("0.053',
     'fall_transition (delay_2x2) {\n          values ("0.053',
     "timing holds no cell_fall, one expected"),
])
def test_missing_arc_refused(tmp_path, cell, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        figures(edited(tmp_path, PECAN, old, new), cell)


@pytest.mark.parametrize("old, new, message", [
    ('function : "1";',
     'function : "1";\n    }\n    pin (A) {\n      direction : input;',
     "pecan_hv_tiehi has input pin A, a tie cell has none"),
    ('function : "1";', 'function : "A";',
     "pecan_hv_tiehi drives L_HI with function 'A', not 0 or 1"),
    ('function : "1";', 'function : "1";\n      timing () {\n        related_pin : "L_HI";\n      }',
     "pecan_hv_tiehi has timing groups on L_HI, a tie cell has none"),
    ('    pin (L_HI) {\n      direction : output;\n      function : "1";\n    }\n', "",
     "cell pecan_hv_tiehi holds no pin L_HI, one expected"),
])
def test_tie_cell_that_is_no_tie_refused(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        figures(edited(tmp_path, PECAN, old, new), "pecan_hv_tiehi")


@pytest.mark.parametrize("old, new, message", [
    ("area : 7.2576;", "area : 7.2576",
     "pecan_hv_small.lib:24: found 'cell_leakage_power' where ';' after the value of area"),
    ('values ("0.075, 0.11", "0.12, 0.17");', 'values ("0.075, 0.11", "0.12, x");',
     "pecan_hv_small.lib:37: values of cell_rise delay_2x2 holds '0.12, x'"),
    ("capacitance : 0.0058;", "capacitance : 5.8fF;",
     "capacitance of pin A is '5.8fF', not a number"),
])
def test_garbled_liberty_refused(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        figures(edited(tmp_path, PECAN, old, new), "pecan_hv_inv_1")


def test_swapped_table_variables_refused(tmp_path):
    path = edited(tmp_path, KIT_SMALL,
                  "variable_1 : input_net_transition;\n"
                  "    variable_2 : total_output_net_capacitance;",
                  "variable_1 : total_output_net_capacitance;\n"
                  "    variable_2 : input_net_transition;")
    with pytest.raises(DatasheetError, match="sg13g2_inv_1 cell_rise has variables"):
        figures(path, "sg13g2_inv_1")


@pytest.mark.parametrize("case, cell, old, new, message", [
    (PECAN,     "pecan_hv_inv_1", 'index_1 ("0.1, 0.3");', 'index_1 ("0.1000001, 0.3");',
     "index_1 = 0.1 lies outside the table, 0.1000001 to 0.3"),
    (PECAN,     "pecan_hv_inv_1", 'index_2 ("0.006, 0.015");', 'index_2 ("0.0060001, 0.015");',
     "index_2 = 0.006 lies outside the table, 0.0060001 to 0.015"),
    (KIT_SMALL, "sg13g2_inv_1",   'index_1 ("0.05, 0.2");', 'index_1 ("0.05, 0.0999999");',
     "index_1 = 0.1 lies outside the table, 0.05 to 0.0999999"),
    (KIT_SMALL, "sg13g2_inv_1",   'index_2 ("0.002, 0.01");', 'index_2 ("0.002, 0.0059999");',
     "index_2 = 0.006 lies outside the table, 0.002 to 0.0059999"),
])
def test_point_just_off_the_grid_refused(tmp_path, case, cell, old, new, message):
    with pytest.raises(DatasheetError, match=f"{cell} cell_rise: {message}"):
        figures(edited(tmp_path, case, old, new), cell)


# ----------------------------------------------------------------------------
# Trees
# ----------------------------------------------------------------------------

CORNER_CASE = {"tt": PECAN, "ss": PECAN, "ff": PECAN_FF}
FF_ENTRY    = '[[corner]]\nname    = "ff"\nprocess = "ff"\nvdd     = 3.6\ntemp    = -40\n'
FF_LIBERTY  = "pecan_hv_ff_3p60V_m40C.lib"
KIT_FAST    = "sg13g2_stdcell_fast_1p32V_m40C.lib"


def planted(tmp_path, limits):
    """A project root and a PDK root holding a small Liberty file for every corner."""
    root, pdk = tmp_path / "root", tmp_path / "pdk"
    (root / "lib").mkdir(parents=True)
    (pdk / datasheet.KIT_LIBERTY).mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / datasheet.LIMITS).write_text(limits)
    for column in datasheet.columns(root / datasheet.LIMITS):
        shutil.copy(CORNER_CASE[column.corner.name], root / "lib" / column.liberty)
        shutil.copy(KIT_SMALL, pdk / datasheet.KIT_LIBERTY / column.kit.kit_liberty)
    return root, pdk


@pytest.fixture
def tree(tmp_path):
    """The tree at tt and ss."""
    limits = LIMITS.read_text()
    assert FF_ENTRY in limits
    return planted(tmp_path, limits.replace(FF_ENTRY, ""))


@pytest.fixture
def tree3(tmp_path):
    """The tree at tt, ss and ff."""
    return planted(tmp_path, LIMITS.read_text())


def run(root, pdk, out, *options):
    return datasheet.main(["--root", str(root), "--pdk-root", str(pdk), "--out", str(out),
                           *options])


def entries(*cells):
    return "\n".join([f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]])


def sections(text):
    """The introduction, then the text of each corner's table in order."""
    return text.split("The table below sets the pecan_hv cells of the ")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_writes_both_tables(tree, tmp_path):
    out = tmp_path / "doc" / "cells_table.rst"
    assert run(*tree, out) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by pecan/datasheet.py from "
                           "lib/pecan_hv_tt_3p30V_25C.lib, ")
    assert text.splitlines()[0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib, do not edit.")
    assert text.count(".. list-table::") == 2
    assert "same function in the two tables below." in text
    assert "\n".join(["   * - pecan_hv_inv_1", "     - 7.26", "     - 5.80 (A)",
                      "     - 75.0", "     - 0.50", "     - sg13g2_inv_1", "     - 5.44",
                      "     - 2.90 (A)", "     - 63.3", "     - 63.00"]) in text
    assert "\n".join(["   * - pecan_hv_tielo", "     - 7.26", "     - n/a", "     - n/a",
                      "     - 0.01", "     - sg13g2_tielo", "     - 7.26", "     - n/a",
                      "     - n/a", "     - 60.50"]) in text


def test_command_writes_three_tables(tree3, tmp_path):
    out = tmp_path / "cells_table.rst"
    assert run(*tree3, out) == 0
    text = out.read_text()
    kit = f"$PDK_ROOT/{datasheet.KIT_LIBERTY}"
    assert text.splitlines()[0] == (
        ".. Generated by pecan/datasheet.py from lib/pecan_hv_tt_3p30V_25C.lib, "
        "lib/pecan_hv_ss_3p00V_125C.lib, lib/pecan_hv_ff_3p60V_m40C.lib, "
        f"{kit}/sg13g2_stdcell_typ_1p20V_25C.lib, {kit}/sg13g2_stdcell_slow_1p08V_125C.lib "
        f"and {kit}/sg13g2_stdcell_fast_1p32V_m40C.lib, do not edit.")
    assert text.count(".. list-table::") == 3
    assert "same function in the three tables below." in text

    _, tt, ss, ff = sections(text)
    assert tt.startswith("tt corner at 3.3 V and 25 C beside the cells of the kit's "
                         "typical library at 1.2 V and 25 C.")
    assert ss.startswith("ss corner at 3.0 V and 125 C beside the cells of the kit's "
                         "slow library at 1.08 V and 125 C.")
    assert ff.startswith("ff corner at 3.6 V and -40 C beside the cells of the kit's "
                         "fast library at 1.32 V and -40 C.")
    assert "from lib/pecan_hv_ff_3p60V_m40C.lib, written by" in ff
    assert f"from {kit}/sg13g2_stdcell_fast_1p32V_m40C.lib, and this table" in ff

    # The tt and ss tables hold the figures of pecan_hv_small.lib, the ff table those
    # of pecan_hv_small_ff.lib.
    kit_inverter = ("sg13g2_inv_1", "5.44", "2.90 (A)", "63.3", "63.00")
    for section in (tt, ss):
        assert entries("pecan_hv_inv_1", "7.26", "5.80 (A)", "75.0", "0.50",
                       *kit_inverter) in section
    assert entries("pecan_hv_inv_1", "7.26", "6.10 (A)", "48.0", "3.10",
                   *kit_inverter) in ff
    for cells in (("pecan_hv_inv_1",   "7.26",  "6.10 (A)",       "48.0",  "3.10"),
                  ("pecan_hv_nand2_1", "12.10", "6.40 (A)",       "58.0",  "3.30"),
                  ("pecan_hv_xor2_1",  "29.03", "13.80 (B)",      "110.0", "12.00"),
                  ("pecan_hv_dffr_1",  "77.41", "21.20 (RESET_B)", "250.0", "26.00"),
                  ("pecan_hv_buf_1",   "12.10", "5.00 (A)",       "97.0",  "3.60"),
                  ("pecan_hv_tiehi",   "7.26",  "n/a",            "n/a",   "0.02"),
                  ("pecan_hv_tielo",   "7.26",  "n/a",            "n/a",   "0.03")):
        assert entries(*cells) in ff


def test_tables_follow_the_order_of_the_limits_file(tree3, tmp_path):
    root, pdk = tree3
    limits = root / datasheet.LIMITS
    text = limits.read_text().replace(FF_ENTRY, "")
    limits.write_text(text.replace("[[corner]]", f"{FF_ENTRY}\n[[corner]]", 1))
    out = tmp_path / "cells_table.rst"
    assert run(root, pdk, out) == 0
    assert [section[:2] for section in sections(out.read_text())[1:]] == ["ff", "tt", "ss"]


def test_single_corner_in_one_table(tmp_path):
    limits = LIMITS.read_text()
    root, pdk = planted(tmp_path, limits[:limits.index("[[corner]]")] + FF_ENTRY)
    out = tmp_path / "cells_table.rst"
    assert run(root, pdk, out) == 0
    text = out.read_text()
    assert text.count(".. list-table::") == 1
    assert "same function in the table below." in text
    assert [section[:2] for section in sections(text)[1:]] == ["ff"]


def test_scratch_liberty_folder_and_limits_file(tree3, tmp_path):
    root, pdk = tree3
    scratch = tmp_path / "scratch"
    shutil.copytree(root / "lib", scratch / "lib")
    shutil.copy(root / datasheet.LIMITS, scratch)
    shutil.rmtree(root / "lib")
    (root / datasheet.LIMITS).unlink()
    out = tmp_path / "cells_table.rst"
    assert run(root, pdk, out, "--lib", str(scratch / "lib"),
               "--limits", str(scratch / "pecan.limits.toml")) == 0
    text = out.read_text()
    assert text.count(".. list-table::") == 3
    assert f"from {scratch / 'lib' / FF_LIBERTY}, written by" in text


def test_command_fails_on_garbled_kit_and_leaves_no_table(tree, tmp_path, capsys):
    root, pdk = tree
    slow = pdk / datasheet.KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib"
    slow.write_text(slow.read_text().replace("area : 52.6176;", "area : 52.6176"))
    out = tmp_path / "cells_table.rst"
    out.write_text("stale\n")
    assert run(root, pdk, out) == 1
    assert not out.exists()
    assert "pecan.datasheet: " in capsys.readouterr().err


def test_command_fails_without_kit(tree, tmp_path, capsys):
    root, _ = tree
    assert run(root, tmp_path / "none", tmp_path / "cells_table.rst") == 1
    assert "sg13g2_stdcell_typ_1p20V_25C.lib: Liberty file missing" in capsys.readouterr().err


def test_corner_without_kit_liberty_fails(tree, tmp_path, capsys):
    root, pdk = tree
    limits = root / "signoff" / "pecan.limits.toml"
    limits.write_text(limits.read_text().replace('name    = "ss"', 'name    = "nokit"'))
    out = tmp_path / "cells_table.rst"
    assert run(root, pdk, out) == 1
    assert not out.exists()
    assert ("pecan.limits.toml: corner nokit has no kit Liberty to stand beside, the "
            "datasheet pairs only tt, ss, ff") in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Refusals of a corner
# ----------------------------------------------------------------------------

def failure(root, pdk, tmp_path, capsys):
    out = tmp_path / "cells_table.rst"
    out.write_text("stale\n")
    assert run(root, pdk, out) == 1
    assert not out.exists()
    return capsys.readouterr().err


def test_missing_ff_liberty_fails(tree3, tmp_path, capsys):
    root, pdk = tree3
    (root / "lib" / FF_LIBERTY).unlink()
    assert (f"pecan.datasheet: corner ff: {root / 'lib' / FF_LIBERTY}: Liberty file missing"
            in failure(root, pdk, tmp_path, capsys))


def test_missing_kit_fast_liberty_fails(tree3, tmp_path, capsys):
    root, pdk = tree3
    fast = pdk / datasheet.KIT_LIBERTY / KIT_FAST
    fast.unlink()
    assert (f"pecan.datasheet: corner ff: {fast}: Liberty file missing"
            in failure(root, pdk, tmp_path, capsys))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("side, cell", [("pecan_hv", "pecan_hv_buf_1"),
                                        ("kit",      "sg13g2_buf_1")])
def test_cell_missing_from_one_corner_fails(tree3, tmp_path, capsys, corner, side, cell):
    root, pdk = tree3
    column = next(column for column in datasheet.columns(root / datasheet.LIMITS)
                  if column.corner.name == corner)
    path = root / "lib" / column.liberty if side == "pecan_hv" else \
        pdk / datasheet.KIT_LIBERTY / column.kit.kit_liberty
    path.write_text(path.read_text().replace(f"cell ({cell})", f"cell ({cell}x)"))
    error = failure(root, pdk, tmp_path, capsys)
    assert f"pecan.datasheet: corner {corner}: {path}:" in error
    assert f"holds no cell {cell}, one expected" in error


@pytest.mark.parametrize("old, new, message", [
    ("vdd     = 3.6", "vdd     = ",    "pecan.limits.toml: garbled, "),
    ("vdd     = 3.6", 'vdd     = "x"', "pecan.limits.toml: garbled, could not convert"),
    ("temp    = -40", "",              "corner {'name': 'ff', 'process': 'ff', "
                                       "'vdd': 3.6} lacks 'temp'"),
    ("[[corner]]",    "[[corners]]",   "pecan.limits.toml: no [[corner]]"),
])
def test_garbled_limits_file_fails(tree3, tmp_path, capsys, old, new, message):
    root, pdk = tree3
    limits = root / datasheet.LIMITS
    limits.write_text(limits.read_text().replace(old, new))
    assert message in failure(root, pdk, tmp_path, capsys)


def test_missing_limits_file_fails(tree3, tmp_path, capsys):
    root, pdk = tree3
    (root / datasheet.LIMITS).unlink()
    assert (f"pecan.datasheet: {root / datasheet.LIMITS}: limits file missing"
            in failure(root, pdk, tmp_path, capsys))


@pytest.mark.parametrize("limits", [ROOT / datasheet.LIMITS, LIMITS])
def test_every_corner_of_the_limits_files_has_a_kit_liberty(limits):
    found = datasheet.columns(limits)
    assert [column.corner.name for column in found][:2] == ["tt", "ss"]
    for column in found:
        assert (pdk_root() / datasheet.KIT_LIBERTY / column.kit.kit_liberty).is_file()

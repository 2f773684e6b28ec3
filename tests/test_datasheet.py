# ============================================================================
# test_datasheet.py        figures and table of the cell datasheet
# ============================================================================

import shutil

import pytest

from pecan import datasheet, liberty_reader
from pecan.datasheet import DatasheetError
from conftest import CASES, ROOT, pdk_root

PECAN = CASES / "datasheet" / "pecan_hv_small.lib"
KIT_SMALL = CASES / "datasheet" / "sg13g2_small.lib"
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
# Command
# ----------------------------------------------------------------------------

@pytest.fixture
def tree(tmp_path):
    """A project root and a PDK root holding the small Liberty files."""
    root, pdk = tmp_path / "root", tmp_path / "pdk"
    (root / "lib").mkdir(parents=True)
    (pdk / datasheet.KIT_LIBERTY).mkdir(parents=True)
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pecan.limits.toml", root / "signoff")
    for corner in datasheet.CORNERS:
        shutil.copy(PECAN, root / "lib" / datasheet.pecan_corner(root, corner)[1])
        shutil.copy(KIT_SMALL, pdk / datasheet.KIT_LIBERTY / corner.kit_liberty)
    return root, pdk


def run(root, pdk, out):
    return datasheet.main(["--root", str(root), "--pdk-root", str(pdk), "--out", str(out)])


def test_command_writes_both_tables(tree, tmp_path):
    out = tmp_path / "doc" / "cells_table.rst"
    assert run(*tree, out) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by pecan/datasheet.py from "
                           "lib/pecan_hv_tt_3p30V_25C.lib, ")
    assert text.splitlines()[0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib, do not edit.")
    assert text.count(".. list-table::") == 2
    assert "\n".join(["   * - pecan_hv_inv_1", "     - 7.26", "     - 5.80 (A)",
                      "     - 75.0", "     - 0.50", "     - sg13g2_inv_1", "     - 5.44",
                      "     - 2.90 (A)", "     - 63.3", "     - 63.00"]) in text
    assert "\n".join(["   * - pecan_hv_tielo", "     - 7.26", "     - n/a", "     - n/a",
                      "     - 0.01", "     - sg13g2_tielo", "     - 7.26", "     - n/a",
                      "     - n/a", "     - 60.50"]) in text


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


def test_corner_missing_from_the_limits_file_fails(tree, tmp_path):
    root, pdk = tree
    limits = root / "signoff" / "pecan.limits.toml"
    limits.write_text(limits.read_text().replace('name    = "ss"', 'name    = "nokit"'))
    out = tmp_path / "cells_table.rst"
    assert run(root, pdk, out) == 1
    assert not out.exists()

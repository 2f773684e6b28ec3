# ============================================================================
# test_datasheet.py        figures and table of the cell datasheet
# ============================================================================

import functools
import os
import shutil

import pytest

from pecan import datasheet, liberty_reader
from pecan.datasheet import DatasheetError
from conftest import CASES, ROOT, pdk_root

PECAN     = CASES / "datasheet" / "pecan_hv_small.lib"
PECAN_FF  = CASES / "datasheet" / "pecan_hv_small_ff.lib"
KIT_SMALL = CASES / "datasheet" / "sg13g2_small.lib"
LIMITS    = CASES / "datasheet" / "corners.limits.toml"
TYPICAL   = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
KIT_TYP   = "sg13g2_stdcell_typ_1p20V_25C.lib"
ARCS      = {arc.cell: arc for pair in datasheet.PAIRS for arc in pair.arcs}

# The cells that the small Liberty files and the committed ones hold
HELD = ["pecan_hv_inv_1", "pecan_hv_nand2_1", "pecan_hv_xor2_1", "pecan_hv_dffr_1",
        "pecan_hv_buf_1", "pecan_hv_tiehi", "pecan_hv_tielo"]

# OpenSTA holds Liberty values as 32-bit floats, about 7 significant digits.
FLOAT_PS = 1e-4


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


def library(path):
    """A Liberty file, parsed once for each content, as the kit's take a second each."""
    return parsed(path, path.read_bytes())


@functools.lru_cache(maxsize=None)
def parsed(path, content):
    return datasheet.Library(path)


def figures(path, cell):
    return library(path).figures(ARCS[cell])


def delays(path, tmp_path, *cells):
    return library(path).delays([ARCS[cell] for cell in cells], tmp_path / "sta")


def delay(path, tmp_path, cell):
    return delays(path, tmp_path, cell)[cell]


def header(text):
    return liberty_reader.parse(f"library (units) {{\n{text}\n}}\n", source="units.lib")


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def test_pairs_in_the_datasheet_order():
    assert [(pair.cell, pair.kit_cell) for pair in datasheet.PAIRS] == [
        ("pecan_hv_inv_1",   "sg13g2_inv_1"),
        ("pecan_hv_inv_2",   "sg13g2_inv_2"),
        ("pecan_hv_inv_4",   "sg13g2_inv_4"),
        ("pecan_hv_nand2_1", "sg13g2_nand2_1"),
        ("pecan_hv_nor2_1",  "sg13g2_nor2_1"),
        ("pecan_hv_xor2_1",  "sg13g2_xor2_1"),
        ("pecan_hv_dffr_1",  "sg13g2_dfrbp_1"),
        ("pecan_hv_buf_1",   "sg13g2_buf_1"),
        ("pecan_hv_buf_2",   "sg13g2_buf_2"),
        ("pecan_hv_buf_4",   "sg13g2_buf_4"),
        ("pecan_hv_buf_8",   "sg13g2_buf_8"),
        ("pecan_hv_tiehi",   "sg13g2_tiehi"),
        ("pecan_hv_tielo",   "sg13g2_tielo"),
    ]


def test_every_kit_cell_in_the_kit_liberty(tmp_path):
    kit = library(pdk_root() / datasheet.KIT_LIBERTY / KIT_TYP)
    for pair in datasheet.PAIRS:
        assert kit.figures(pair.arcs[1]).cell == pair.kit_cell
    arcs = [pair.arcs[1] for pair in datasheet.PAIRS if pair.related is not None]
    found = kit.delays(arcs, tmp_path / "sta")
    assert list(found) == [arc.cell for arc in arcs]
    assert all(delay.greater > 0 for delay in found.values())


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
# Liberty figures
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


def test_leakage_of_1nw_library_against_1pw_library():
    # 0.5 in units of 1pW is 0.5 pW, and 0.063 in units of 1nW is 0.063 x 1000 = 63 pW.
    assert figures(PECAN, "pecan_hv_inv_1").leakage == pytest.approx(0.5, rel=1e-9)
    assert figures(KIT_SMALL, "sg13g2_inv_1").leakage == pytest.approx(63.0, rel=1e-9)


def test_liberty_figures_carry_no_delay():
    assert figures(PECAN, "pecan_hv_inv_1").delay is None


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
# Refusals of the Liberty side
# ----------------------------------------------------------------------------

def test_missing_kit_cell_refused(tmp_path):
    path = edited(tmp_path, KIT_SMALL, "cell (sg13g2_xor2_1)", "cell (sg13g2_xnor2_1)")
    with pytest.raises(DatasheetError, match="library sg13g2_small holds no cell "
                                             "sg13g2_xor2_1, one expected"):
        figures(path, "sg13g2_xor2_1")


@pytest.mark.parametrize("cell", ["pecan_hv_inv_2", "pecan_hv_inv_4", "pecan_hv_nor2_1",
                                  "pecan_hv_buf_2", "pecan_hv_buf_4", "pecan_hv_buf_8"])
def test_new_cell_missing_from_liberty_refused(cell):
    with pytest.raises(DatasheetError, match=f"pecan_hv_small.lib:7: library pecan_hv_small "
                                             f"holds no cell {cell}, one expected"):
        figures(PECAN, cell)


@pytest.mark.parametrize("old, new, message", [
    ('    pin (A) {\n      direction : input;\n      capacitance : 0.0058;\n    }\n', "",
     "cell pecan_hv_inv_1 holds no pin A, one expected"),
    ("pin (Y)", "pin (Z)", "cell pecan_hv_inv_1 holds no pin Y, one expected"),
])
def test_cell_without_the_arc_pins_refused(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        figures(edited(tmp_path, PECAN, old, new), "pecan_hv_inv_1")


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
    ("capacitance : 0.0058;", "capacitance : 5.8fF;",
     "capacitance of pin A is '5.8fF', not a number"),
])
def test_garbled_liberty_refused(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        figures(edited(tmp_path, PECAN, old, new), "pecan_hv_inv_1")


# ----------------------------------------------------------------------------
# OpenSTA delays
# ----------------------------------------------------------------------------

def unconditional(path, cell):
    """cell_rise and cell_fall of the arc's timing group without when."""
    arc = ARCS[cell]
    pin = library(path).group.one("cell", cell).one("pin", arc.output)
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == arc.related
             and group.attributes.get("timing_type", "combinational") == arc.timing_type
             and "when" not in group.attributes]
    assert len(found) == 1
    return [liberty_reader.table(found[0].one(kind)) for kind in ("cell_rise", "cell_fall")]


def bilinear(index_1, index_2, values, x, y):
    """The table at (x, y), from the four entries around it."""
    i = next(k for k in range(len(index_1) - 1) if index_1[k] <= x <= index_1[k + 1])
    j = next(k for k in range(len(index_2) - 1) if index_2[k] <= y <= index_2[k + 1])
    t = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - t) * (1 - u) * values[i][j]     + (1 - t) * u * values[i][j + 1]
            + t * (1 - u)     * values[i + 1][j] + t * u       * values[i + 1][j + 1])


def kit_typical():
    return pdk_root() / datasheet.KIT_LIBERTY / KIT_TYP


@pytest.mark.parametrize("source, cell", [
    ("pecan_hv", "pecan_hv_inv_1"),
    ("pecan_hv", "pecan_hv_xor2_1"),
    ("pecan_hv", "pecan_hv_dffr_1"),
    ("kit",      "sg13g2_inv_1"),
    ("kit",      "sg13g2_dfrbp_1"),
])
def test_delay_between_loads_by_hand(tmp_path, source, cell):
    path = TYPICAL if source == "pecan_hv" else kit_typical()
    assert (library(path).time, library(path).load) == (1000, 1000)        # ns and pF
    found = delay(path, tmp_path, cell)

    # 10 fF lies between two load indices, so the figure is interpolated in load.
    for (index_1, index_2, values), figure in zip(unconditional(path, cell),
                                                  (found.rise, found.fall)):
        assert 0.01 not in index_2 and index_2[0] < 0.01 < index_2[-1]
        assert figure == pytest.approx(bilinear(index_1, index_2, values, 0.1, 0.01) * 1000,
                                       abs=0.5)


def test_kit_delay_by_hand(tmp_path):
    kit = kit_typical()
    (index_1, index_2, values), _ = unconditional(kit, "sg13g2_inv_1")

    # Four entries around 0.1 ns and 0.01 pF
    assert (index_1[1:3], index_2[0:2]) == ([0.0966, 0.174], [0.001, 0.0234])
    assert [row[0:2] for row in values[1:3]] == [[0.0398334, 0.127379],
                                                 [0.0494593, 0.16103]]

    # t = (0.1 - 0.0966) / (0.174 - 0.0966)    = 0.0034 / 0.0774 = 0.0439276486
    # u = (0.01 - 0.001) / (0.0234 - 0.001)    = 0.009 / 0.0224  = 0.4017857143
    # at 0.0966 ns  0.0398334 + 0.0875456 * u  = 0.0750079714
    # at 0.174 ns   0.0494593 + 0.1115707 * u  = 0.0942868134
    # at 0.1 ns     0.0750079714 + 0.0192788420 * t = 0.0758548456 ns
    assert delay(kit, tmp_path, "sg13g2_inv_1").rise == pytest.approx(75.8548456, abs=1e-3)


def test_delay_on_the_grid_equals_the_table_entry(tmp_path):
    rise, fall = unconditional(PECAN, "pecan_hv_inv_1")
    assert (rise[0], rise[1]) == ([0.1, 0.3], [0.01, 0.015])
    found = delay(PECAN, tmp_path, "pecan_hv_inv_1")
    assert found.rise == pytest.approx(rise[2][0][0] * 1000, abs=FLOAT_PS)
    assert found.fall == pytest.approx(fall[2][0][0] * 1000, abs=FLOAT_PS)


@pytest.mark.parametrize("cell, rise, fall", [
    ("pecan_hv_inv_1",   75.0, 53.0),      # rise the greater
    ("pecan_hv_nand2_1", 70.0, 90.0),      # fall the greater
])
def test_greater_of_rise_and_fall_in_either_order(tmp_path, cell, rise, fall):
    found = delay(PECAN, tmp_path, cell)
    assert (found.rise, found.fall) == (pytest.approx(rise, abs=FLOAT_PS),
                                        pytest.approx(fall, abs=FLOAT_PS))
    assert found.greater == pytest.approx(max(rise, fall), abs=FLOAT_PS)


def test_swapped_tables_swap_rise_and_fall(tmp_path):
    path = edited(tmp_path, PECAN, 'cell_rise (delay_2x2) {\n          values ("0.075',
                  'cell_fall (delay_2x2) {\n          values ("0.075')
    path = edited(tmp_path, path, 'cell_fall (delay_2x2) {\n          values ("0.053',
                  'cell_rise (delay_2x2) {\n          values ("0.053')
    found = delay(path, tmp_path, "pecan_hv_inv_1")
    assert (found.rise, found.fall) == (pytest.approx(53.0, abs=FLOAT_PS),
                                        pytest.approx(75.0, abs=FLOAT_PS))
    assert found.greater == pytest.approx(75.0, abs=FLOAT_PS)


def test_timing_groups_with_when_set_aside(tmp_path):
    # The groups with when hold 0.3 and 0.31 ns, the one without 0.17 and 0.16 ns.
    found = delay(PECAN, tmp_path, "pecan_hv_xor2_1")
    assert (found.rise, found.fall) == (pytest.approx(170.0, abs=FLOAT_PS),
                                        pytest.approx(160.0, abs=FLOAT_PS))


def test_flipflop_delay_from_clock_edge(tmp_path):
    # The clear arc from RESET_B holds 0.6 ns and is not taken.
    assert delay(PECAN, tmp_path, "pecan_hv_dffr_1").greater == \
        pytest.approx(370.0, abs=FLOAT_PS)

    #   rise at 0.05 ns   (0.22 + 0.26) / 2              = 0.24
    #   rise at 0.2 ns    (0.25 + 0.31) / 2              = 0.28
    #   rise              0.24 + (0.28 - 0.24) / 3       = 0.2533333 ns
    #   fall              0.22 + (0.255 - 0.22) / 3      = 0.2316667 ns
    found = delay(KIT_SMALL, tmp_path, "sg13g2_dfrbp_1")
    assert (found.rise, found.fall) == (pytest.approx(760 / 3, abs=FLOAT_PS),
                                        pytest.approx(695 / 3, abs=FLOAT_PS))


def test_small_kit_delay_between_points(tmp_path):
    # 0.1 ns is a third of the way from 0.05 to 0.2 ns, 0.01 pF halfway from
    # 0.002 to 0.018 pF.
    #   rise at 0.05 ns   (0.03 + 0.07) / 2         = 0.05
    #   rise at 0.2 ns    (0.06 + 0.12) / 2         = 0.09
    #   rise              0.05 + (0.09 - 0.05) / 3  = 0.0633333 ns
    #   fall              0.035 + (0.065 - 0.035) / 3 = 0.045 ns
    found = delay(KIT_SMALL, tmp_path, "sg13g2_inv_1")
    assert (found.rise, found.fall) == (pytest.approx(190 / 3, abs=FLOAT_PS),
                                        pytest.approx(45.0, abs=FLOAT_PS))


def test_table_point_in_ps_and_ff(tmp_path):
    path = KIT_SMALL
    for old, new in (('time_unit : "1ns";',           'time_unit : "1ps";'),
                     ('index_1 ("0.05, 0.2");',       'index_1 ("50, 200");'),
                     ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"),
                     ('index_2 ("0.002, 0.018");',    'index_2 ("2, 18");')):
        path = edited(tmp_path, path, old, new)

    # The same table point, now read at 100 ps and 10 fF, with values in ps and fF
    assert delay(path, tmp_path, "sg13g2_inv_1").rise == \
        pytest.approx(190 / 3 / 1000, abs=FLOAT_PS)
    assert figures(path, "sg13g2_inv_1").capacitance == pytest.approx(0.0029, rel=1e-9)


def test_swapped_table_variables_read_by_name(tmp_path):
    path = edited(tmp_path, KIT_SMALL,
                  "variable_1 : input_net_transition;\n"
                  "    variable_2 : total_output_net_capacitance;\n"
                  '    index_1 ("0.05, 0.2");\n'
                  '    index_2 ("0.002, 0.018");',
                  "variable_1 : total_output_net_capacitance;\n"
                  "    variable_2 : input_net_transition;\n"
                  '    index_1 ("0.002, 0.018");\n'
                  '    index_2 ("0.05, 0.2");')
    path = edited(tmp_path, path, 'values ("0.03, 0.07", "0.06, 0.12");',
                  'values ("0.03, 0.06", "0.07, 0.12");')
    assert delay(path, tmp_path, "sg13g2_inv_1").rise == pytest.approx(190 / 3, abs=FLOAT_PS)


def test_buffer_delay_and_capacitance(tmp_path):
    # The pecan_hv table gives rise 0.14 ns and fall 0.15 ns at its first entry.
    # The kit's gives rise 0.075 + (0.105 - 0.075) / 3 = 0.085 ns and fall
    # 0.065 + (0.095 - 0.065) / 3 = 0.075 ns.
    found, kit = figures(PECAN, "pecan_hv_buf_1"), delay(KIT_SMALL, tmp_path, "sg13g2_buf_1")
    assert (found.capacitance, found.pin) == (pytest.approx(4.9, rel=1e-9), "A")
    assert delay(PECAN, tmp_path, "pecan_hv_buf_1").greater == \
        pytest.approx(150.0, abs=FLOAT_PS)
    assert (kit.rise, kit.fall) == (pytest.approx(85.0, abs=FLOAT_PS),
                                    pytest.approx(75.0, abs=FLOAT_PS))


def test_one_run_for_every_cell_of_a_liberty(tmp_path):
    found = delays(PECAN, tmp_path, *HELD[:5])
    assert list(found) == HELD[:5]
    folder = tmp_path / "sta"
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [f"{cell}.v" for cell in HELD[:5]] + ["sta.tcl", "sta.out"])
    assert (folder / "sta.tcl").read_text().count("read_liberty") == 1
    netlist = (folder / "pecan_hv_dffr_1.v").read_text()
    assert "module datasheet_pecan_hv_dffr_1 (CLK, D, RESET_B, Q);" in netlist
    assert "  pecan_hv_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));" in netlist


def test_tie_cells_need_no_run(tmp_path):
    assert datasheet.Library(PECAN).delays([], tmp_path / "sta") == {}
    assert not (tmp_path / "sta").exists()


# ----------------------------------------------------------------------------
# Refusals of OpenSTA's delays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, cell, old, new, message", [
    (PECAN,     "pecan_hv_inv_1", 'index_1 ("0.1, 0.3");', 'index_1 ("0.1000001, 0.3");',
     "input_net_transition = 0.1 lies outside the table, 0.1000000"),
    (PECAN,     "pecan_hv_inv_1", 'index_2 ("0.01, 0.015");', 'index_2 ("0.0100001, 0.015");',
     "total_output_net_capacitance = 0.01 lies outside the table, 0.0100001"),
    (KIT_SMALL, "sg13g2_inv_1",   'index_1 ("0.05, 0.2");', 'index_1 ("0.05, 0.0999999");',
     "input_net_transition = 0.1 lies outside the table, 0.050000001 to 0.099999"),
    (KIT_SMALL, "sg13g2_inv_1",   'index_2 ("0.002, 0.018");', 'index_2 ("0.002, 0.0099999");',
     "total_output_net_capacitance = 0.01 lies outside the table, 0.002000000 to 0.0099999"),
])
def test_point_just_off_the_grid_refused(tmp_path, case, cell, old, new, message):
    with pytest.raises(DatasheetError, match=f"sta.out:\\d+: {cell}: {message}"):
        delay(edited(tmp_path, case, old, new), tmp_path, cell)


@pytest.mark.parametrize("cell, old, new, message", [
    ("pecan_hv_xor2_1",
     "timing_sense : non_unate;",
     'timing_sense : non_unate;\n        when : "B";',
     "pecan_hv_xor2_1: OpenSTA reports no combinational timing groups from A to X without "
     "when, one expected"),
    ("pecan_hv_xor2_1",
     'when : "B";', "",
     "pecan_hv_xor2_1: OpenSTA reports 2 combinational timing groups from A to X without "
     "when, one expected"),
    ("pecan_hv_nand2_1",
     'related_pin : "A";\n        timing_sense : negative_unate;\n'
     '        timing_type : combinational;\n        cell_rise (delay_2x2) {\n'
     '          values ("0.07, ',
     'related_pin : "B";\n        timing_sense : negative_unate;\n'
     '        timing_type : combinational;\n        cell_rise (delay_2x2) {\n'
     '          values ("0.07, ',
     "pecan_hv_nand2_1: OpenSTA reports no combinational timing groups from A to Y"),
    ("pecan_hv_dffr_1",
     "timing_type : rising_edge;", "timing_type : falling_edge;",
     "pecan_hv_dffr_1: OpenSTA reports no rising_edge timing groups from CLK to Q"),
    ("pecan_hv_inv_1",
     'cell_fall (delay_2x2) {\n          values ("0.053, 0.08", "0.06, 0.11");\n        }\n',
     "",
     "pecan_hv_inv_1: unparsed line 'Warning 1211: .*pecan_hv_small.lib line 33, missing "
     "cell_fall.' where the section of pecan_hv_inv_1 was due"),
])
def test_missing_arc_refused(tmp_path, cell, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        delay(edited(tmp_path, PECAN, old, new), tmp_path, cell)


def test_liberty_that_opensta_cannot_read_refused(tmp_path):
    path = edited(tmp_path, PECAN, 'values ("0.075, 0.11", "0.12, 0.17");',
                  'values ("0.075, 0.11", "0.12, x");')
    with pytest.raises(DatasheetError, match="sta.out:1: pecan_hv_inv_1: unparsed line "
                                             "'Warning 1310: .* x is not a float.'"):
        delay(path, tmp_path, "pecan_hv_inv_1")


# ----------------------------------------------------------------------------
# The report, read from patched copies
# ----------------------------------------------------------------------------

REPORTED = ["pecan_hv_inv_1", "pecan_hv_nand2_1", "pecan_hv_xor2_1", "pecan_hv_dffr_1"]


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """OpenSTA's report on pecan_hv_small.lib, run once for the module."""
    arcs = [ARCS[cell] for cell in REPORTED]
    text, _ = datasheet.run_sta(datasheet.Library(PECAN), arcs,
                                tmp_path_factory.mktemp("sta"))
    return text


def read(text):
    report = datasheet.Report(text, "sta.out", datasheet.Library(PECAN))
    return report.delays([ARCS[cell] for cell in REPORTED])


def test_report_read_as_run(report):
    found = read(report)
    assert [found[cell].greater for cell in REPORTED] == [
        pytest.approx(figure, abs=FLOAT_PS) for figure in (75.0, 90.0, 170.0, 370.0)]


@pytest.mark.parametrize("occurrence", [0, 1])
def test_slower_arc_of_one_output_edge_taken_in_either_order(report, occurrence):
    # The unconditional group of the XOR lists two arcs to a rising X, one from
    # each edge of A, both at 0.17 ns. One of them is raised to 0.18 ns.
    parts = report.split("Delay = 0.170000002\n")
    assert len(parts) == 3
    delays = ["Delay = 0.170000002\n", "Delay = 0.170000002\n"]
    delays[occurrence] = "Delay = 0.180000000\n"
    text = parts[0] + delays[0] + parts[1] + delays[1] + parts[2]
    assert read(text)["pecan_hv_xor2_1"].rise == pytest.approx(180.0, abs=FLOAT_PS)


XOR_GROUPS = ("datasheet group|combinational|non_unate|\n"
              "datasheet group|combinational|negative_unate|B\n")


@pytest.mark.parametrize("old, new, message", [
    ("A ^ -> Y v\n", "A ^ -> Y v\nnot a line of report_dcalc\n",
     r"sta.out:\d+: pecan_hv_inv_1: unparsed line 'not a line of report_dcalc'"),
    ("A ^ -> Y v\n", "A ^ -> Y v\nError: 1570 made-up failure\n",
     r"sta.out:\d+: pecan_hv_inv_1: unparsed line 'Error: 1570 made-up failure'"),
    ("Delay = 0.052999999\n", "",
     r"sta.out:\d+: pecan_hv_inv_1: OpenSTA reports no delay of A \^ -> Y v"),
    ("Delay = 0.052999999\n", "Delay = 0.052999999\nDelay = 0.052999999\n",
     r"sta.out:\d+: pecan_hv_inv_1: second delay of A \^ -> Y v"),
    ("|       total_output_net_capacitance = 0.010000000\n",
     "|       total_output_net_capacitance = 0.006000000\n",
     r"pecan_hv_inv_1: OpenSTA reads the delay of A \^ -> Y v at "
     r"total_output_net_capacitance = 0.006000000, not 0.01"),
    ("------- input_net_transition = 0.099999994\n",
     "------- input_net_transition = 0.299999994\n",
     r"pecan_hv_inv_1: OpenSTA reads the delay of A \^ -> Y v at "
     r"input_net_transition = 0.299999994, not 0.1"),
    ("|       total_output_net_capacitance = 0.010000000\n", "",
     r"pecan_hv_inv_1: '\|\s+0.010000000\s+0.015000000' before the table's two variables"),
    ("Arc sense: negative_unate\n", "Arc sense: positive_unate\n",
     r"pecan_hv_inv_1: report_dcalc lists a combinational positive_unate timing group "
     r"where get_timing_edges lists combinational negative_unate"),
    ("Cell: pecan_hv_inv_1\n", "Cell: pecan_hv_inv_2\n",
     r"pecan_hv_inv_1: report_dcalc reads cell pecan_hv_inv_2, not pecan_hv_inv_1"),
    ("Library: pecan_hv_small\n", "Library: pecan_hv_large\n",
     r"pecan_hv_inv_1: report_dcalc reads library pecan_hv_large, not pecan_hv_small"),
    ("Arc type: combinational\n", "",
     r"pecan_hv_inv_1: 'A \^ -> Y v' where type was due"),
    ("datasheet group|combinational|negative_unate|\n", "",
     r"pecan_hv_inv_1: report_dcalc lists 1 timing groups from A to Y where "
     r"get_timing_edges lists 0"),
    (XOR_GROUPS, "datasheet group|combinational|non_unate|\n",
     r"pecan_hv_xor2_1: report_dcalc lists 3 timing groups from A to X where "
     r"get_timing_edges lists 2"),
    (XOR_GROUPS, XOR_GROUPS.replace("non_unate|", "non_unate|!B"),
     r"pecan_hv_xor2_1: OpenSTA reports no combinational timing groups from A to X "
     r"without when"),
    ("A v -> Y ^\n", "A v -> Y v\n",
     r"pecan_hv_inv_1: OpenSTA reports no rising delay from A to Y in the timing group "
     r"without when"),
    ("A v -> Y ^\n", "B v -> Y ^\n",
     r"pecan_hv_inv_1: report_dcalc lists B v -> Y \^ from A to Y"),
    ("datasheet end pecan_hv_inv_1\n", "",
     r"pecan_hv_inv_1: unparsed line 'datasheet cell pecan_hv_nand2_1'"),
    ("datasheet cell pecan_hv_inv_1\n", "",
     r"sta.out:1: pecan_hv_inv_1: unparsed line 'datasheet group\|combinational\|"
     r"negative_unate\|' where the section of pecan_hv_inv_1 was due"),
    ("datasheet done\n", "",
     r"pecan_hv_dffr_1: the end of the report where the report's last line was due"),
    ("datasheet done\n", "datasheet done\ntrailing text\n",
     r"pecan_hv_dffr_1: unparsed line 'trailing text' after the report's last line"),
])
def test_garbled_report_refused(report, old, new, message):
    assert old in report
    with pytest.raises(DatasheetError, match=message):
        read(report.replace(old, new, 1))


def test_report_cut_short_refused(report):
    with pytest.raises(DatasheetError, match="sta.out: pecan_hv_nand2_1: report ends "
                                             "before the section of pecan_hv_nand2_1"):
        read(report[:report.index("datasheet cell pecan_hv_nand2_1")])
    with pytest.raises(DatasheetError, match="sta.out: pecan_hv_inv_1: report ends inside "
                                             "the section of pecan_hv_inv_1"):
        read(report[:report.index("datasheet end pecan_hv_inv_1")])


def test_report_missing_a_cell_refused(report):
    start = report.index("datasheet cell pecan_hv_xor2_1")
    end = report.index("datasheet cell pecan_hv_dffr_1")
    with pytest.raises(DatasheetError, match="pecan_hv_xor2_1: unparsed line 'datasheet cell "
                                             "pecan_hv_dffr_1' where the section of "
                                             "pecan_hv_xor2_1 was due"):
        read(report[:start] + report[end:])


# ----------------------------------------------------------------------------
# Runs of sta that fail
# ----------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, body):
    """Puts a stand-in for sta first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    sta = folder / "sta"
    sta.write_text("#!/bin/sh\n"
                   "# Deliberate test bug: a stand-in for sta that fails as the test asks.\n"
                   + body)
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_sta_missing_from_path_refused(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(DatasheetError, match="pecan_hv_small.lib: sta is not on PATH, so "
                                             "OpenSTA cannot give the delays of "
                                             "pecan_hv_inv_1, pecan_hv_nand2_1"):
        delays(PECAN, tmp_path, "pecan_hv_inv_1", "pecan_hv_nand2_1")


@pytest.mark.parametrize("body, message", [
    ('echo "garbage from a broken sta"\n',
     "sta.out:1: pecan_hv_inv_1: unparsed line 'garbage from a broken sta' where the "
     "section of pecan_hv_inv_1 was due"),
    ("exit 0\n",
     "sta.out: pecan_hv_inv_1: report ends before the section of pecan_hv_inv_1"),
    ('echo "datasheet cell pecan_hv_inv_1"\necho "Error: 1570 made-up failure"\nexit 1\n',
     "pecan_hv_small.lib: sta exited with 1 in the run of pecan_hv_inv_1 after "
     "'Error: 1570 made-up failure', see .*sta.out"),
    ("kill -SEGV $$\n",
     "pecan_hv_small.lib: sta was killed by signal 11 while reading the Liberty, before "
     "the run of pecan_hv_inv_1"),
])
def test_broken_sta_refused(tmp_path, monkeypatch, body, message):
    stand_in(tmp_path, monkeypatch, body)
    with pytest.raises(DatasheetError, match=message):
        delay(PECAN, tmp_path, "pecan_hv_inv_1")


def test_hung_sta_refused(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 'echo "datasheet cell pecan_hv_inv_1"\nexec sleep 60\n')
    monkeypatch.setattr(datasheet, "STA_TIMEOUT", 1)
    with pytest.raises(DatasheetError, match="pecan_hv_small.lib: sta did not finish within "
                                             "1 s, in the run of pecan_hv_inv_1"):
        delay(PECAN, tmp_path, "pecan_hv_inv_1")
    assert "datasheet cell pecan_hv_inv_1" in (tmp_path / "sta" / "sta.out").read_text()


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
    """The command on the cells that the small Liberty files hold."""
    return run_all(root, pdk, out, "--cells", *HELD, *options)


def run_all(root, pdk, out, *options):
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
    assert ("Delay is the greater of the rise and fall delay that OpenSTA's delay "
            "calculation takes from the Liberty tables for one instance of the cell, at an "
            "input transition of 0.1 ns and a load of 10 fF, from A to the output of a gate "
            "and from the rising edge of CLK to Q of a flip-flop. Where OpenSTA's "
            "report_dcalc lists several timing groups for that arc, the table takes the one "
            "without a when condition.") in text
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


def test_rows_follow_the_order_of_the_pairs(tree, tmp_path):
    out = tmp_path / "cells_table.rst"
    assert run_all(*tree, out, "--cells", "pecan_hv_buf_1", "pecan_hv_inv_1") == 0
    text = sections(out.read_text())[1]
    assert text.index("* - pecan_hv_inv_1") < text.index("* - pecan_hv_buf_1")
    assert text.count("   * - pecan_hv_") == 2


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


def test_work_folder_holds_the_runs(tree, tmp_path):
    root, pdk = tree
    assert run(root, pdk, tmp_path / "cells_table.rst") == 0
    for corner in ("tt", "ss"):
        for side, cell in (("pecan_hv", "pecan_hv_dffr_1"), ("kit", "sg13g2_dfrbp_1")):
            folder = root / datasheet.WORK / corner / side
            assert (folder / f"{cell}.v").is_file()
            assert f"datasheet end {cell}" in (folder / "sta.out").read_text()

    work = tmp_path / "work"
    assert run(root, pdk, tmp_path / "cells_table.rst", "--work", str(work)) == 0
    assert (work / "ss" / "kit" / "sta.tcl").is_file()


def test_committed_liberty_beside_the_kit(tmp_path):
    out = tmp_path / "cells_table.rst"
    assert run(ROOT, pdk_root(), out, "--work", str(tmp_path / "work")) == 0
    text = out.read_text()
    assert text.count(".. list-table::") == 3

    # The typical inverter's entry against the hand calculation, to its 0.1 ps
    lines = sections(text)[1].splitlines()
    entry = float(lines[lines.index("   * - pecan_hv_inv_1") + 3].removeprefix("     - "))
    hand = max(bilinear(*table, 0.1, 0.01) * 1000
               for table in unconditional(TYPICAL, "pecan_hv_inv_1"))
    assert entry == pytest.approx(hand, abs=0.05 + 1e-6)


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


def test_every_pair_refuses_the_cells_that_a_liberty_lacks(tree, tmp_path, capsys):
    root, pdk = tree
    out = tmp_path / "cells_table.rst"
    out.write_text("stale\n")
    assert run_all(root, pdk, out) == 1
    assert not out.exists()
    assert (f"pecan.datasheet: corner tt: {root / 'lib' / 'pecan_hv_tt_3p30V_25C.lib'}:7: "
            f"library pecan_hv_small holds no cell pecan_hv_inv_2, one expected"
            in capsys.readouterr().err)


@pytest.mark.parametrize("cells, message", [
    (["pecan_hv_nand3_1"],
     "--cells names pecan_hv_nand3_1, which is not a pecan_hv cell of the datasheet"),
    (["sg13g2_inv_1"],
     "--cells names sg13g2_inv_1, which is not a pecan_hv cell of the datasheet"),
    (["pecan_hv_inv_1", "pecan_hv_buf_1", "pecan_hv_inv_1"],
     "--cells names pecan_hv_inv_1 more than once"),
])
def test_cells_option_refused(tree, tmp_path, capsys, cells, message):
    root, pdk = tree
    assert run_all(root, pdk, tmp_path / "cells_table.rst", "--cells", *cells) == 1
    assert f"pecan.datasheet: {message}" in capsys.readouterr().err


def test_missing_sta_fails_and_leaves_no_table(tree, tmp_path, capsys, monkeypatch):
    root, pdk = tree
    monkeypatch.setenv("PATH", str(tmp_path))
    error = failure(root, pdk, tmp_path, capsys)
    assert "pecan.datasheet: corner tt: " in error
    assert "sta is not on PATH, so OpenSTA cannot give the delays of pecan_hv_inv_1, " in error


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

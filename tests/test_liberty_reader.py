# ============================================================================
# test_liberty_reader.py        Liberty groups, tables and lookup
# ============================================================================

import time
from pathlib import Path

import pytest

from pecan import liberty_reader
from pecan.liberty_reader import LibertyError
from conftest import CASES, pdk_root

CASE = CASES / "liberty" / "pecan_hv_case.lib"
KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"

SMALL = r"""
/* library comment
   over two lines */
library (small) {
  time_unit : "1ns";                       // trailing comment
  capacitive_load_unit (1, pf);
  fanout_length (1, 6.43);
  fanout_length (5, 38.56);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (small_1) {
    pin (Y) {
      timing () { }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


@pytest.fixture(scope="module")
def case():
    return liberty_reader.read(CASE)


def inverter_rise(case):
    timing = case.one("cell", "pecan_hv_inv_1").one("pin", "Y").one("timing")
    return liberty_reader.table(timing.one("cell_rise"))


# ----------------------------------------------------------------------------
# Groups and attributes
# ----------------------------------------------------------------------------

def test_case_library_reads(case):
    assert (case.kind, case.args) == ("library", ["pecan_hv_case"])
    assert case.attributes["time_unit"] == "1ns"
    assert case.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert [cell.name for cell in case.find("cell")] == [
        "pecan_hv_inv_1", "pecan_hv_nand2_1", "pecan_hv_xor2_1", "pecan_hv_dffr_1",
        "pecan_hv_tap_1"]
    inverter = case.one("cell", "pecan_hv_inv_1")
    assert inverter.number("area") == 7.2576
    assert inverter.one("pin", "Y").attributes["function"] == "!A"


def test_flipflop_group_keeps_its_arguments(case):
    ff = case.one("cell", "pecan_hv_dffr_1").one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attributes == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}


def test_comments_continuations_and_empty_group():
    small = liberty_reader.parse(SMALL, source="small.lib")
    assert small.complex["fanout_length"] == [["1", "6.43"], ["5", "38.56"]]
    empty, timing = small.one("cell", "small_1").one("pin", "Y").find("timing")
    assert (empty.args, empty.attributes, empty.groups) == ([], {}, [])
    assert timing.one("cell_rise").complex["values"] == [["1, 2, 3", "4, 5, 6"]]
    assert timing.one("cell_rise").library is small


def test_continued_string_joins_its_lines():
    text = 'library (x) {\n  table : "L : H ,\\\n  H : L";\n}\n'
    assert liberty_reader.parse(text).attributes["table"] == "L : H ,  H : L"


def test_missing_cell_refused(case):
    with pytest.raises(LibertyError, match="pecan_hv_case.lib:7: library pecan_hv_case "
                                           "holds no cell pecan_hv_nor2_1"):
        case.one("cell", "pecan_hv_nor2_1")


def test_missing_pin_refused(case):
    with pytest.raises(LibertyError, match="cell pecan_hv_inv_1 holds no pin B"):
        case.one("cell", "pecan_hv_inv_1").one("pin", "B")


def test_more_than_one_refused(case):
    with pytest.raises(LibertyError, match="pin X holds 6 of timing, one expected"):
        case.one("cell", "pecan_hv_xor2_1").one("pin", "X").one("timing")


def test_missing_attribute_refused(case):
    with pytest.raises(LibertyError, match="cell pecan_hv_tap_1 has no attribute "
                                           "cell_leakage_power"):
        case.one("cell", "pecan_hv_tap_1").number("cell_leakage_power")


def test_missing_file_refused(tmp_path):
    with pytest.raises(LibertyError, match="none.lib: Liberty file missing"):
        liberty_reader.read(tmp_path / "none.lib")


# ----------------------------------------------------------------------------
# Garbled text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, garbled, message", [
    ('    area : 7.2576;',                   '    area : 7.2576',
     "found 'cell_leakage_power' where ';' after the value of area"),
    ('      when : "A";',                    '      when = "A";',
     "found '=' where ':' or '\\(' after when"),
    ('    pin (Y) {',                        '    pin (Y {',
     "found '{' where ',' or '\\)' in the arguments of pin"),
    ('  capacitive_load_unit (1, pf);',      '  capacitive_load_unit (1, pf)',
     "found 'nom_process' where '{' or ';' after the arguments"),
    ('        related_pin : "A";',           '        related_pin : "A;',
     "string is not closed on its line"),
    ('  /* Templates */',                    '  /* Templates',
     "comment is never closed"),
    ('    dont_use : true;',                 '    dont_use : `true;',
     "cannot read '`'"),
    ('}',                                    '}\n}',
     "text follows the end of library pecan_hv_case"),
    ('    cell_leakage_power : 58.6;',       '    cell_leakage_power : 58.6;\n'
                                             '    cell_leakage_power : 58.7;',
     "cell_leakage_power is given twice in cell pecan_hv_nand2_1"),
])
def test_garbled_line_refused_with_its_number(line, garbled, message):
    lines = CASE.read_text().splitlines()
    number = lines.index(line) + 1
    lines[number - 1] = garbled
    if "\n" in garbled:
        number += 1
    with pytest.raises(LibertyError, match=f"pecan_hv_case.lib:{number}: {message}"):
        liberty_reader.parse("\n".join(lines) + "\n", source="pecan_hv_case.lib")


def test_unclosed_group_refused():
    text = CASE.read_text().rstrip().removesuffix("}")
    with pytest.raises(LibertyError, match="library pecan_hv_case opened on line 7 "
                                           "is never closed"):
        liberty_reader.parse(text, source="pecan_hv_case.lib")


def test_attribute_outside_library_refused():
    with pytest.raises(LibertyError, match="case:1: begins with an attribute"):
        liberty_reader.parse("area : 1;\n", source="case")


def test_empty_text_refused():
    with pytest.raises(LibertyError, match="case:1: holds no Liberty group"):
        liberty_reader.parse("/* nothing */\n", source="case")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_with_own_indices(case):
    index_1, index_2, values = inverter_rise(case)
    assert index_1 == [0.02, 0.1, 0.3, 0.8, 2.0]
    assert index_2 == [0.001, 0.006, 0.02, 0.06, 0.2]
    assert len(values) == 5 and values[1][1] == 0.11038


def test_table_indices_from_template():
    small = liberty_reader.parse(SMALL)
    rise = second_rise(small)
    assert liberty_reader.table(rise) == ([0.1, 0.5], [0.01, 0.02, 0.04],
                                          [[1, 2, 3], [4, 5, 6]])


def test_one_dimensional_table(case):
    power = case.one("cell", "pecan_hv_inv_1").one("pin", "A").one("internal_power")
    index_1, index_2, values = liberty_reader.table(power.one("rise_power"))
    assert index_1 == [0.02, 0.1, 0.3, 0.8, 2.0]
    assert index_2 is None
    assert values == [0.001108, 0.00114, 0.00122, 0.00142, 0.0019]


def second_rise(small):
    """cell_rise of the second timing group of small_1."""
    return small.one("cell", "small_1").one("pin", "Y").find("timing")[1].one("cell_rise")


def test_table_without_template_refused():
    text = SMALL.replace("lu_table_template (delay_2x3)", "lu_table_template (delay_3x3)")
    rise = second_rise(liberty_reader.parse(text, source="small.lib"))
    with pytest.raises(LibertyError, match="holds no template delay_2x3 for cell_rise"):
        liberty_reader.table(rise)


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3", "4, 5"',    "rows of \\[3, 2\\] values, 2 rows of 3 expected"),
    ('"1, 2, 3"',            "rows of \\[3\\] values, 2 rows of 3 expected"),
    ('"1, 2, 3", "4, x, 6"', "holds '4, x, 6', not a list of numbers"),
])
def test_garbled_table_refused(values, message):
    text = SMALL.replace('values ("1, 2, 3", \\\n                  "4, 5, 6");',
                         f"values ({values});")
    rise = second_rise(liberty_reader.parse(text, source="small.lib"))
    with pytest.raises(LibertyError, match=message):
        liberty_reader.table(rise)


def test_falling_index_refused():
    text = SMALL.replace('index_1 ("0.1, 0.5");', 'index_1 ("0.5, 0.1");')
    rise = second_rise(liberty_reader.parse(text, source="small.lib"))
    with pytest.raises(LibertyError, match="index_1 of cell_rise delay_2x3 does not rise"):
        liberty_reader.table(rise)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["index_1 low", "index_1 high", "index_2 low", "index_2 high"])
def test_lookup_just_past_each_edge_refused(case, edge):
    index_1, index_2, values = inverter_rise(case)
    x, y = 0.3, 0.02
    if edge == "index_1 low":
        x = index_1[0] - 1e-12
    elif edge == "index_1 high":
        x = index_1[-1] + 1e-12
    elif edge == "index_2 low":
        y = index_2[0] - 1e-12
    else:
        y = index_2[-1] + 1e-12
    name = edge.split()[0]
    with pytest.raises(LibertyError, match=f"{name} = .* lies outside the table"):
        liberty_reader.lookup(index_1, index_2, values, x, y)


def test_lookup_on_each_edge_accepted(case):
    index_1, index_2, values = inverter_rise(case)
    assert liberty_reader.lookup(index_1, index_2, values, index_1[0], index_2[-1]) \
        == values[0][-1]
    assert liberty_reader.lookup(index_1, index_2, values, index_1[-1], index_2[0]) \
        == values[-1][0]


def test_lookup_at_grid_points_is_exact(case):
    index_1, index_2, values = inverter_rise(case)
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2):
            assert liberty_reader.lookup(index_1, index_2, values, x, y) == values[row][column]


def test_lookup_between_points(case):
    index_1, index_2, values = inverter_rise(case)

    # Transition 0.2 ns lies halfway from 0.1 to 0.3, load 0.0095 pF a quarter of
    # the way from 0.006 to 0.02. The four corners are 0.11038 and 0.1976 at
    # 0.1 ns, 0.19594 and 0.2868 at 0.3 ns.
    #   at 0.1 ns   0.11038 * 0.75 + 0.1976 * 0.25 = 0.132185
    #   at 0.3 ns   0.19594 * 0.75 + 0.2868 * 0.25 = 0.218655
    #   halfway     (0.132185 + 0.218655) / 2      = 0.17542
    assert liberty_reader.lookup(index_1, index_2, values, 0.2, 0.0095) \
        == pytest.approx(0.17542, abs=1e-12)


def test_one_dimensional_lookup(case):
    power = case.one("cell", "pecan_hv_inv_1").one("pin", "A").one("internal_power")
    index_1, index_2, values = liberty_reader.table(power.one("rise_power"))

    # Halfway from 0.1 ns (0.00114) to 0.3 ns (0.00122)
    assert liberty_reader.lookup(index_1, index_2, values, 0.2) \
        == pytest.approx(0.00118, abs=1e-15)
    with pytest.raises(LibertyError, match="index_1 = .* lies outside"):
        liberty_reader.lookup(index_1, index_2, values, index_1[0] - 1e-12)


def test_lookup_without_second_value_refused(case):
    index_1, index_2, values = inverter_rise(case)
    with pytest.raises(LibertyError, match="needs a second value"):
        liberty_reader.lookup(index_1, index_2, values, 0.2)


# ----------------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_liberty_reads_fast(corner):
    start = time.perf_counter()
    kit = liberty_reader.read(pdk_root() / KIT / f"sg13g2_stdcell_{corner}.lib")
    assert time.perf_counter() - start < 5
    inverter = kit.one("cell", "sg13g2_inv_1")
    assert inverter.attributes["area"] == "5.4432"
    index_1, index_2, values = liberty_reader.table(
        inverter.one("pin", "Y").one("timing").one("cell_rise"))
    assert (len(index_1), len(index_2), len(values)) == (7, 7, 7)

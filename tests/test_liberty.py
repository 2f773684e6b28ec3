# ============================================================================
# test_liberty.py        Liberty writer read back by the reader
# ============================================================================

import pytest

from pecan import liberty, liberty_reader, ngspice

CORNER = ngspice.Corner("tt", "tt", 3.3, 25.0)


def grid(offset):
    return [[offset + i + j / 10 for j in range(5)] for i in range(5)]


def inverter():
    tables = {"cell_rise": grid(1), "rise_transition": grid(2), "cell_fall": grid(3),
              "fall_transition": grid(4)}
    return {
        "cell": "pecan_hv_inv_1", "area": 7.2576,
        "pins": {"A": {"direction": "input", "rise_capacitance": 0.005,
                       "fall_capacitance": 0.007},
                 "Y": {"direction": "output", "function": "!A"}},
        "timing": [{"pin": "Y", "related": "A", "type": "combinational",
                    "sense": "negative_unate", "when": None, "tables": tables}],
        "power": [{"pin": "Y", "related": "A", "when": None,
                   "tables": {"rise_power": grid(5), "fall_power": grid(6)}}],
        "constraints": [], "pulses": [], "ff": {},
        "leakage": [{"when": "!A&Y", "value": 1.0}, {"when": "A&!Y", "value": 2.0}],
    }


def test_written_tables_read_back():
    text = liberty.library(CORNER, [inverter(), {"cell": "pecan_hv_tap_1", "area": 4.8384,
                                                 "pins": {}, "physical": True}])
    root = liberty_reader.parse(text, "written")
    assert root.args == ["pecan_hv_tt_3p30V_25C"]
    cell = root.one("cell", "pecan_hv_inv_1")
    assert cell.attributes["cell_leakage_power"] == "1.5"
    arc = cell.one("pin", "Y").one("timing")
    index_1, index_2, values = liberty_reader.table(arc.one("cell_fall"))
    assert index_1 == [0.03, 0.1, 0.3, 0.8, 2.0]
    assert index_2 == [0.002, 0.006, 0.015, 0.035, 0.08]
    assert values[2][3] == pytest.approx(3 + 2 + 0.3)
    assert cell.one("pin", "A").attributes["capacitance"] == "0.006"
    assert root.one("cell", "pecan_hv_tap_1").attributes["dont_use"] == "true"


def test_table_of_wrong_shape_refused():
    cell = inverter()
    cell["timing"][0]["tables"]["cell_rise"] = [[1.0] * 5] * 4
    with pytest.raises(liberty.LibertyError, match="does not match"):
        liberty.library(CORNER, [cell])


def test_tie_cell_leakage_without_when():
    tie = {"cell": "pecan_hv_tiehi", "area": 7.2576,
           "pins": {"L_HI": {"direction": "output", "function": "1"}},
           "timing": [], "power": [], "constraints": [], "pulses": [], "ff": {},
           "leakage": [{"when": None, "value": 0.25}]}
    root = liberty_reader.parse(liberty.library(CORNER, [inverter(), tie]), "written")
    cell = root.one("cell", "pecan_hv_tiehi")
    assert cell.attributes["cell_leakage_power"] == "0.25"
    assert cell.one("leakage_power").attributes == {"value": "0.25"}
    assert cell.one("pin", "L_HI").attributes == {"direction": "output", "function": "1",
                                                  "max_capacitance": "0.08"}
    assert [group.attributes["when"] for group in
            root.one("cell", "pecan_hv_inv_1").find("leakage_power")] == ["!A&Y", "A&!Y"]

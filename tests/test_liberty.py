# ============================================================================
# test_liberty.py        Liberty writer read back by the reader
# ============================================================================

import pytest

from pecan import liberty, liberty_reader, ngspice
from pecan.grid import loads as table_loads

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


def test_header_carries_the_kits_fanout_bound():
    root = liberty_reader.parse(liberty.library(CORNER, [inverter()]), "written")
    assert root.attributes["default_max_fanout"] == "8"
    assert root.attributes["default_fanout_load"] == "1"


# ----------------------------------------------------------------------------
# Internal energy groups
# ----------------------------------------------------------------------------

def quiet_input(cell, tables):
    cell["power"].append({"pin": "A", "related": None, "when": "!Y", "tables": tables})
    return cell


def test_input_energy_of_both_edges_written():
    cell = quiet_input(inverter(), {"rise_power": [0.1] * 5, "fall_power": [0.2] * 5})
    pin = liberty_reader.parse(liberty.library(CORNER, [cell]), "written") \
        .one("cell", "pecan_hv_inv_1").one("pin", "A")
    group = pin.one("internal_power")
    assert group.attributes["when"] == "!Y"
    assert liberty_reader.table(group.one("fall_power"))[2] == [0.2] * 5


@pytest.mark.parametrize("kept, missing", [("rise_power", "fall_power"),
                                           ("fall_power", "rise_power")])
def test_input_energy_with_one_edge_refused(kept, missing):
    cell = quiet_input(inverter(), {kept: [0.1] * 5})
    with pytest.raises(liberty.LibertyError, match=f"pin A: internal_power when !Y lacks {missing}"):
        liberty.library(CORNER, [cell])


@pytest.mark.parametrize("kept, missing", [("rise_power", "fall_power"),
                                           ("fall_power", "rise_power")])
def test_output_energy_missing_an_edge_of_its_arc_refused(kept, missing):
    cell = inverter()
    del cell["power"][0]["tables"][missing]
    with pytest.raises(liberty.LibertyError,
                       match=f"holds {kept}, its arcs need fall_power, rise_power"):
        liberty.library(CORNER, [cell])


def test_output_energy_of_an_edge_no_arc_makes_refused():
    cell = inverter()
    for key in ("cell_rise", "rise_transition"):
        del cell["timing"][0]["tables"][key]
    with pytest.raises(liberty.LibertyError, match="its arcs need fall_power$"):
        liberty.library(CORNER, [cell])


# ----------------------------------------------------------------------------
# Load indices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, first, second, last", [
    ("pecan_hv_inv_1", 2e-15, 6e-15, 80e-15),
    ("pecan_hv_inv_4", 2e-15, 24e-15, 320e-15),
    ("pecan_hv_buf_8", 2e-15, 48e-15, 640e-15),
])
def test_strong_cell_keeps_the_smallest_load(cell, first, second, last):
    found = table_loads(cell)
    assert found[0] == pytest.approx(first) and found[1] == pytest.approx(second)
    assert found[-1] == pytest.approx(last)
    assert list(found) == sorted(found)


def test_cell_indices_cover_ten_femtofarads():
    _, loads, _ = liberty.indices("pecan_hv_buf_8")
    assert loads[0] <= 0.010 <= loads[1]
    assert liberty.indices()[1] == liberty.indices("pecan_hv_inv_1")[1]

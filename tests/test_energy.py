# ============================================================================
# test_energy.py        Liberty internal energy against ngspice
# ============================================================================

import importlib.util
import re
import subprocess
import sys

import pytest

from pecan import liberty_reader, ngspice
from conftest import CASES, ROOT, pdk_root

BENCH    = ROOT / "benches" / "energy" / "energy.py"
CASE     = CASES / "energy"
TYPICAL  = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
FJ       = 1e-15

spec = importlib.util.spec_from_file_location("energy", BENCH)
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

EDGE = {edge.name: edge for edge in energy.EDGES}


def corner():
    return ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]


VDD = corner().vdd


@pytest.fixture(scope="module")
def library():
    return energy.open_library(TYPICAL, corner())


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return energy.simulate(corner(), ROOT / "build" / "extracted",
                           tmp_path_factory.mktemp("energy"), pdk_root())


# ----------------------------------------------------------------------------
# Liberty copies
# ----------------------------------------------------------------------------

def members(edge):
    """Edges read from the same internal_power group as this one."""
    key = (edge.cell, edge.pin, edge.related, edge.when)
    return [other for other in energy.EDGES
            if (other.cell, other.pin, other.related, other.when) == key]


def span(lines, library, edge, table=None):
    """First and last line of an edge's group, or of one table in it."""
    group = energy.power_group(library, edge)
    if table:
        group = group.one(table)
    first = group.line - 1
    depth = 0
    for number in range(first, len(lines)):
        depth += lines[number].count("{") - lines[number].count("}")
        if depth == 0:
            return first, number
    raise AssertionError(f"{group} is never closed")


def copy(tmp_path, lines, bug):
    path = tmp_path / TYPICAL.name
    path.write_text(f"/* Deliberate test bug: {bug}. */\n" + "\n".join(lines) + "\n")
    return energy.open_library(path, corner())


def exchanged(tmp_path, library, edge):
    lines = TYPICAL.read_text().splitlines()
    first, last = span(lines, library, edge)
    other = {"rise": "fall", "fall": "rise"}
    for number in range(first, last + 1):
        lines[number] = re.sub(r"\b(rise|fall)_power(?=\s*\()",
                               lambda found: f"{other[found.group(1)]}_power", lines[number])
    return copy(tmp_path, lines, f"rise_power and fall_power exchanged in the "
                                 f"{energy.describe(edge)}")


def without(tmp_path, library, edge, table=None):
    lines = TYPICAL.read_text().splitlines()
    first, last = span(lines, library, edge, table)
    what = f"{table} removed from the " if table else ""
    return copy(tmp_path, lines[:first] + lines[last + 1:],
                f"{what}{energy.describe(edge)} removed")


def doubled(tmp_path, library, edge, row, column):
    """Copy with one entry of an edge's table doubled."""
    lines = TYPICAL.read_text().splitlines()
    first, last = span(lines, library, edge, edge.table)
    start = next(number for number in range(first, last) if "values (" in lines[number])
    number = start + 1 + row
    entries = re.search(r'"([^"]*)"', lines[number]).group(1).split(",")
    entries[column] = f"{2 * float(entries[column]):g}"
    lines[number] = re.sub(r'"[^"]*"', f'"{", ".join(item.strip() for item in entries)}"',
                           lines[number])
    return copy(tmp_path, lines, f"{edge.table} entry {row}, {column} of the "
                                 f"{energy.describe(edge)} doubled")


def agreeing(library, edges):
    """Measurements equal to the Liberty's figures, for edges that have one."""
    found = {}
    for edge in edges:
        try:
            found[edge.name] = energy.liberty_energy(library, edge, VDD)
        except energy.EnergyError:
            continue
    return found


# ----------------------------------------------------------------------------
# Comparison arithmetic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, liberty, within", [
    (104.9,  100.0, True),          # 5 % of 100 fJ is 5 fJ
    (105.1,  100.0, False),
    (95.1,   100.0, True),
    (94.9,   100.0, False),
    (21.9,   20.0,  True),          # 5 % of 20 fJ is 1 fJ, so 2 fJ holds
    (22.1,   20.0,  False),
    (18.1,   20.0,  True),
    (17.9,   20.0,  False),
    (-9.2,   -11.0, True),          # a negative figure takes its magnitude
    (-8.9,   -11.0, False),
    (-12.9,  -11.0, True),
    (-13.1,  -11.0, False),
])
def test_bound_is_five_percent_or_two_femtojoules(measured, liberty, within):
    ratio, bound, passed = energy.compare(measured * FJ, liberty * FJ)
    assert ratio == pytest.approx(measured / liberty)
    assert bound == pytest.approx(max(0.05 * abs(liberty), 2.0) * FJ)
    assert passed is within


def test_figure_that_is_not_finite_fails():
    with pytest.raises(energy.EnergyError, match="measured energy is nan"):
        energy.compare(float("nan"), 1e-15)


def test_rise_adds_the_load_and_interpolates_in_load(library):
    table = energy.power_group(library, EDGE["y_rise"]).one("rise_power")
    index_1, index_2, values = liberty_reader.table(table, library)
    row = values[index_1.index(0.1)]
    six, fifteen = row[index_2.index(0.006)], row[index_2.index(0.015)]
    expected = (six * 5 / 9 + fifteen * 4 / 9) * 1e-12 + 10e-15 * VDD ** 2
    assert energy.liberty_energy(library, EDGE["y_rise"], VDD) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Output parsing and windows
# ----------------------------------------------------------------------------

def output(replace=None, drop=None, add=None):
    lines = [line for line in (CASE / "inv_measures.txt").read_text().splitlines()
             if not line.startswith("#")]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if add:
        lines.insert(lines.index("  Measurements for Transient Analysis") + 1, add)
    return lines


def parsed(**changes):
    values = energy.parse_output(output(), energy.measure_names("pecan_hv_inv_1"), "case")
    values.update(changes)
    return values


def test_measurement_section_gives_every_value():
    values = parsed()
    assert values["q_y_fall"] == pytest.approx(3.40989e-15)
    assert values["top_y_rise"] == pytest.approx(3.3)
    assert set(values) == set(energy.measure_names("pecan_hv_inv_1"))


@pytest.mark.parametrize("change, message", [
    ({"replace": ("=   3.40989e-15", "=   3.4O989e-15")}, "garbled measurement line"),
    ({"replace": ("at=  6.267488e-09", "when 6.267488e-09")}, "garbled measurement line"),
    ({"add": "Error: measure  top_y_rise  max(MAX) : out of interval"},
     "measure top_y_rise failed"),
    ({"add": " .meas tran top_y_rise max v(y) from=5n to=9n failed!"},
     "measure top_y_rise failed"),
    ({"add": "Error: unknown subckt: xdut a y vdd vss pecan_hv_inv_1"}, "ngspice says"),
    ({"add": "doAnalyses: TRAN:  Timestep too small; time = 1e-09"}, "ngspice says"),
    ({"drop": "tail_y_rise"}, "no measurement tail_y_rise"),
    ({"add": "q_y_rise            =   -4.8e-14"}, "q_y_rise given twice"),
    ({"add": "q_y_other           =   -4.8e-14"}, "unexpected measurement line"),
    ({"drop": "  Measurements"}, "no measurement section"),
])
def test_bad_output_fails(change, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.parse_output(output(**change), energy.measure_names("pecan_hv_inv_1"), "case")


def test_case_windows_are_settled():
    energy.check_windows(parsed(), "pecan_hv_inv_1", VDD)


@pytest.mark.parametrize("changes, message", [
    ({"tail_y_rise": -0.07e-15}, "window not settled"),          # 0.231 fJ
    ({"tail_y_fall": 0.07e-15}, "window not settled"),
    ({"lead": -0.07e-15}, "before the first window"),
    ({"start_y_fall": 3.1}, "Y is 3.1 V at the window's start"),
    ({"end_y_rise": 0.2}, "Y is 0.2 V at the window's end"),
])
def test_unsettled_window_or_wrong_level_fails(changes, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.check_windows(parsed(**changes), "pecan_hv_inv_1", VDD)


def test_tail_just_inside_the_settling_bound_passes():
    energy.check_windows(parsed(tail_y_rise=-0.06e-15), "pecan_hv_inv_1", VDD)


def test_still_output_that_moves_fails():
    values = {name: 0.0 for name in energy.measure_names("pecan_hv_dffr_1")}
    values["start_reset_fall"] = VDD
    energy.check_windows(values, "pecan_hv_dffr_1", VDD)
    values["top_reset_rise"] = 0.34
    with pytest.raises(energy.EnergyError, match="Q reaches 0.34 V"):
        energy.check_windows(values, "pecan_hv_dffr_1", VDD)


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="Liberty file missing"):
        energy.open_library(tmp_path / TYPICAL.name, corner())


def test_liberty_of_another_corner_fails(tmp_path):
    path = tmp_path / TYPICAL.name
    path.write_text(TYPICAL.read_text().replace("nom_voltage : 3.3;", "nom_voltage : 3;"))
    with pytest.raises(energy.EnergyError, match="not at 3.3 V and 25 C"):
        energy.open_library(path, corner())


def test_missing_group_fails(tmp_path, library):
    faulty = without(tmp_path, library, EDGE["reset_fall"])
    with pytest.raises(energy.EnergyError, match="no internal_power of pecan_hv_dffr_1 pin Q "
                                                 "with related_pin RESET_B"):
        energy.liberty_energy(faulty, EDGE["reset_fall"], VDD)


def test_missing_table_fails(tmp_path, library):
    faulty = without(tmp_path, library, EDGE["y_fall"], "fall_power")
    with pytest.raises(energy.EnergyError, match="pin Y with related_pin A and no when has "
                                                 "no fall_power"):
        energy.liberty_energy(faulty, EDGE["y_fall"], VDD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="extracted netlist .*pecan_hv_inv_1.spice "
                                                 "missing"):
        energy.run_deck("pecan_hv_inv_1", corner(), tmp_path, tmp_path / "run", pdk_root())


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / "pecan_hv_inv_1.spice").write_text(
        ".subckt pecan_hv_inv_1 Y A VDD VSS\n.ends pecan_hv_inv_1\n")
    with pytest.raises(energy.EnergyError, match="has ports Y A VDD VSS"):
        energy.run_deck("pecan_hv_inv_1", corner(), tmp_path, tmp_path / "run", pdk_root())


# ----------------------------------------------------------------------------
# Planted Liberty faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["y_rise", "reset_fall", "reset_rise"])
def test_group_with_rise_and_fall_exchanged_fails(tmp_path, library, name):
    """Measurements equal to the Liberty's figures pass, and fail on the exchanged copy."""
    edges = members(EDGE[name])
    found = agreeing(library, edges)
    edges = [edge for edge in edges if edge.name in found]
    assert edges
    assert all(verdict.within for verdict in energy.judge(found, library, VDD, edges))

    faulty = exchanged(tmp_path, library, EDGE[name])
    assert not any(verdict.within for verdict in energy.judge(found, faulty, VDD, edges))


def test_inverter_run_fails_on_both_exchanged_tables(tmp_path, library, measured):
    edges = members(EDGE["y_rise"])
    faulty = exchanged(tmp_path, library, EDGE["y_rise"])
    assert [verdict.within for verdict in energy.judge(measured, faulty, VDD, edges)] == \
        [False, False]


def test_one_doubled_entry_fails(tmp_path, library, measured):
    """rise_power at 0.1 ns and 6 fF, which the 10 fF figure weighs by 5/9."""
    edges = members(EDGE["y_rise"])
    assert all(verdict.within for verdict in energy.judge(measured, library, VDD, edges))
    faulty = doubled(tmp_path, library, EDGE["y_rise"], 1, 1)
    rise, fall = energy.judge(measured, faulty, VDD, edges)
    assert not rise.within and rise.liberty > rise.measured
    assert fall.within


# ----------------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [edge.name for edge in energy.EDGES])
def test_extracted_cells_agree_with_the_liberty(library, measured, name):
    verdict, = energy.judge(measured, library, VDD, [EDGE[name]])
    assert verdict.within, energy.line(verdict)


def test_bench_prints_every_edge_and_a_closing_line(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert len(lines) == len(energy.EDGES) + 2, run.stdout + run.stderr
    for edge, text in zip(energy.EDGES, lines[1:-1]):
        assert text.startswith(f"energy: {edge.label} "), text
        assert text.endswith("PASS") or " FAIL " in text, text
    closing = "energy: PASS" if run.returncode == 0 else "energy: FAIL"
    assert lines[-1].startswith(closing), run.stdout


def test_bench_passes_on_the_extracted_cells(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("energy: PASS"), run.stdout

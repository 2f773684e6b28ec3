# ============================================================================
# test_characterise.py        characteriser logic, bisection and ngspice replies
# ============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from pecan import cell, liberty, liberty_reader, ngspice
from pecan import characterise as ch
from conftest import CASES, ROOT, pdk_root

FAKE = CASES / "characterise" / "fake_ngspice.py"


# ----------------------------------------------------------------------------
# Logic of a cell
# ----------------------------------------------------------------------------

def test_nand_arcs_and_quiet_states():
    arcs, quiet = ch.combinational_arcs(["A", "B"], "!(A & B)", "Y")
    assert [(arc.pin, arc.sense, arc.states) for arc in arcs] == [
        ("A", "negative_unate", [{"B": 1}]), ("B", "negative_unate", [{"A": 1}])]
    assert [(still.pin, still.states) for still in quiet] == [("A", [{"B": 0}]),
                                                              ("B", [{"A": 0}])]


def test_xor_has_both_senses():
    arcs, quiet = ch.combinational_arcs(["A", "B"], "A ^ B", "X")
    assert [(arc.pin, arc.sense, arc.states) for arc in arcs] == [
        ("A", "positive_unate", [{"B": 0}]), ("A", "negative_unate", [{"B": 1}]),
        ("B", "positive_unate", [{"A": 0}]), ("B", "negative_unate", [{"A": 1}])]
    assert quiet == []


@pytest.mark.parametrize("function", ["A + B", "A & C", "import os"])
def test_foreign_function_refused(function):
    with pytest.raises(ch.CharacterisationError):
        ch.evaluate(function, {"A": 0, "B": 1})


# ----------------------------------------------------------------------------
# Worst of side states
# ----------------------------------------------------------------------------

LOW  = [[1.0, 2.0], [3.0, 4.0]]
HIGH = [[1.5, 1.0], [3.5, 4.5]]


@pytest.mark.parametrize("tables", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_takes_greater_point_in_either_order(tables):
    assert ch.worst(tables) == [[1.5, 2.0], [3.5, 4.5]]


def test_worst_refuses_unequal_shapes():
    with pytest.raises(ch.CharacterisationError, match="unequal shape"):
        ch.worst([LOW, [[1.0, 2.0]]])


def fake_arc_result(scale):
    table = [[scale * (i + j + 1) for j in range(5)] for i in range(5)]
    tables = {key: table for key in ("cell_rise", "rise_transition", "rise_power",
                                     "cell_fall", "fall_transition", "fall_power")}
    return {"tables": tables, "capacitance": (scale * 1e-15, scale * 1e-15)}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_xor_default_arc_is_slower_side_state(first, second):
    source = SimpleNamespace(name="pecan_hv_xor2_1", function={"X": "A ^ B"}, flipflop={},
                             ports=[SimpleNamespace(name=name, direction=direction)
                                    for name, direction in (("A", "input"), ("B", "input"),
                                                            ("X", "output"))])
    bench = SimpleNamespace(source=source, inputs=["A", "B"], outputs=["X"])
    results = {
        "arc A positive_unate !B": fake_arc_result(first),
        "arc A negative_unate B": fake_arc_result(second),
        "arc B positive_unate !A": fake_arc_result(1.0),
        "arc B negative_unate A": fake_arc_result(1.0),
    }
    cell_result = {"pins": {"A": {}, "B": {}}, "timing": [], "power": []}
    ch.assemble_logic(bench, results, cell_result)
    default = [arc for arc in cell_result["timing"]
               if arc["related"] == "A" and arc["when"] is None]
    assert len(default) == 1 and default[0]["sense"] == "non_unate"
    assert default[0]["tables"]["cell_rise"][4][4] == pytest.approx(9 * 2.0 * ch.NS)
    conditional = {arc["when"]: arc for arc in cell_result["timing"]
                   if arc["related"] == "A" and arc["when"]}
    assert conditional["!B"]["tables"]["cell_fall"][0][0] == pytest.approx(first * ch.NS)
    assert conditional["B"]["tables"]["cell_fall"][0][0] == pytest.approx(second * ch.NS)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def threshold(limit):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= limit
    return passes, calls


def test_bisection_meets_resolution_in_six_steps():
    passes, calls = threshold(10.3e-12)
    value, count = ch.bisect(passes, -22e-12, 42e-12)
    assert count == 8 and calls[:2] == [-22e-12, 42e-12]
    assert 10.3e-12 <= value < 10.3e-12 + ch.RESOLUTION


def test_bisection_widens_down_when_both_ends_pass():
    passes, calls = threshold(-100e-12)
    value, count = ch.bisect(passes, -32e-12, 32e-12)
    assert -100e-12 <= value < -100e-12 + ch.RESOLUTION
    assert calls[2] == -96e-12 and calls[3] == -224e-12


def test_bisection_widens_up_when_both_ends_fail():
    passes, calls = threshold(100e-12)
    value, _ = ch.bisect(passes, -32e-12, 32e-12)
    assert 100e-12 <= value < 100e-12 + ch.RESOLUTION
    assert calls[2] == 96e-12


def test_bisection_just_past_its_step_limit_stops():
    passes, _ = threshold(10.3e-12)
    assert ch.bisect(passes, -22e-12, 42e-12, limit=8)[1] == 8
    with pytest.raises(ch.CharacterisationError, match="more than 7 simulations"):
        ch.bisect(passes, -22e-12, 42e-12, limit=7)


def test_bisection_refuses_falling_pass():
    with pytest.raises(ch.CharacterisationError, match="passes at"):
        ch.bisect(lambda value: value < 0, -32e-12, 32e-12)


def test_constraint_table_seeds_each_point_from_its_neighbour():
    limits = {(i, j): (100 + 10 * i + 5 * j) * 1e-12 for i in range(3) for j in range(3)}
    brackets = []

    def passes(data_slew, clock_slew, offset):
        key = (ch.CONSTRAINT_SLEWS.index(data_slew), ch.CONSTRAINT_SLEWS.index(clock_slew))
        brackets.append(key)
        return offset >= limits[key]
    values, total = ch.constraint_table(passes)
    for key, limit in limits.items():
        assert limit <= values[key[0]][key[1]] < limit + ch.RESOLUTION
    assert total == 14 + 8 * 8


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_ramp_runs_full_swing_in_slew_over_sixty_percent():
    wave = ch.Wave(0.0).to(3.3, 1e-9, 0.3e-9)
    assert wave.points[1:] == [(pytest.approx(0.75e-9), 0.0), (pytest.approx(1.25e-9), 3.3)]


def test_overlapping_ramps_refused():
    with pytest.raises(ch.CharacterisationError, match="overlaps"):
        ch.Wave(0.0).to(3.3, 1e-9, 0.3e-9).to(0.0, 1.4e-9, 0.3e-9)


def test_narrow_pulse_is_a_triangle_crossing_half_swing_at_its_width():
    points = ch.Wave(0.0).pulse(3.0, 2e-9, 0.25e-9, 0.3e-9).points
    (_, _), (start, low), (top, peak), (end, back) = points
    slope = 3.0 / 0.5e-9
    assert peak == pytest.approx(slope * (top - start))
    assert start + 1.5 / slope == pytest.approx(2e-9)
    assert top + (peak - 1.5) / slope == pytest.approx(2.25e-9)


# ----------------------------------------------------------------------------
# ngspice replies
# ----------------------------------------------------------------------------

def test_reply_values_and_failed_measures():
    lines = ["Error: measure  d  when(WHEN) : out of interval",
             " meas tran d when v(y)=1.65 fall=1 failed!",
             "Error: &d: no such variable.",
             "@@m d", "@@m e -1.25E-13"]
    assert ngspice.parse_reply(lines, ["d", "e"], "case") == {"d": None, "e": -1.25e-13}


@pytest.mark.parametrize("line", ["@@m e 1.2.3", "@@m e nan", "@@m e 1e-9 ps", "@@m f 1"])
def test_garbled_reply_refused(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_reply([line], ["e"], "case")


def test_missing_reply_refused():
    with pytest.raises(ngspice.SimulationError, match="no reply for e"):
        ngspice.parse_reply(["@@m d 1"], ["d", "e"], "case")


def test_simulator_trouble_refused():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.parse_reply(["doAnalyses: TRAN:  Timestep too small", "@@m d 1"], ["d"], "case")


@pytest.mark.parametrize("mode", ["garbled", "missing", "silent"])
def test_fake_simulator_faults_fail_the_run(tmp_path, mode):
    command = tmp_path / "ngspice"
    command.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} {mode}\n")
    command.chmod(0o755)
    session = ngspice.Session(tmp_path / "work", "* deck\n.end\n", pdk_root(), str(command))
    with pytest.raises(ngspice.SimulationError):
        session.transient({"v_a": [(0.0, 0.0), (1e-9, 3.3)]}, {}, 2e-9, 10e-12,
                          {"d": "when v(y)=1.65 fall=1"})
    session.close()


# ----------------------------------------------------------------------------
# Tie cells
# ----------------------------------------------------------------------------

TIES = {"pecan_hv_tiehi": ("L_HI", "1"), "pecan_hv_tielo": ("L_LO", "0")}


def tie_bench(tmp_path, name):
    output = TIES[name][0]
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} {output} VDD VSS\n.ends\n")
    corner = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]
    return ch.Bench(cell.load(ROOT / "cells", name), corner, netlist, pdk_root())


def fake_jobs(tmp_path, bench, mode, **answers):
    """First jobs of a bench, answered by the fake simulator."""
    command = tmp_path / "ngspice"
    words = " ".join(f"{name}={value}" for name, value in answers.items())
    command.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} {mode} {words}\n")
    command.chmod(0o755)
    jobs = ch.first_jobs(bench)
    with ngspice.Session(tmp_path / "work", bench.deck(), pdk_root(), str(command)) as session:
        for job in jobs:
            job.result = job.work(session)
    return jobs


def test_constant_function_has_no_arcs():
    assert ch.combinational_arcs([], "1", "L_HI") == ([], [])
    assert ch.evaluate("1", {}) == 1 and ch.evaluate("0", {}) == 0


@pytest.mark.parametrize("name", TIES)
def test_tie_cell_liberty_has_pin_and_leakage_and_no_arcs(tmp_path, name):
    output, function = TIES[name]
    bench = tie_bench(tmp_path, name)
    level = 3.3 if function == "1" else 0.0
    jobs = fake_jobs(tmp_path, bench, "answer", supply="-1.5e-13",
                     **{f"level_{output.lower()}": level})
    assert [job.name for job in jobs] == ["leakage"]

    # 3.3 V x 1.5e-13 A = 0.495 pW
    text = liberty.library(bench.corner, [ch.assemble(bench, jobs, 7.2576)])
    found = liberty_reader.parse(text, "written").one("cell", name)
    assert [pin.name for pin in found.find("pin")] == [output]
    pin = found.one("pin", output)
    assert (pin.attributes["direction"], pin.attributes["function"]) == ("output", function)
    assert pin.find("timing") == [] and pin.find("internal_power") == []
    assert found.attributes["cell_leakage_power"] == "0.495"
    leakage = found.one("leakage_power")
    assert leakage.attributes == {"value": "0.495"}


def test_tie_current_below_the_resolution_is_no_leakage(tmp_path):
    bench = tie_bench(tmp_path, "pecan_hv_tielo")
    jobs = fake_jobs(tmp_path, bench, "answer", supply="1.3e-17", level_l_lo="0")
    text = liberty.library(bench.corner, [ch.assemble(bench, jobs, 7.2576)])
    found = liberty_reader.parse(text, "written").one("cell", "pecan_hv_tielo")
    assert found.attributes["cell_leakage_power"] == "0"
    assert found.one("leakage_power").attributes == {"value": "0"}


@pytest.mark.parametrize("current, power", [
    (-ch.LEAKAGE_RESOLUTION * 1.001, 3.3 * ch.LEAKAGE_RESOLUTION * 1.001),
    (-ch.LEAKAGE_RESOLUTION * 0.999, 0.0),
    (ch.LEAKAGE_RESOLUTION * 0.999,  0.0),
])
def test_leakage_just_past_and_inside_the_resolution(current, power):
    assert ch.leakage_power(current, SimpleNamespace(vdd=3.3), "case") == pytest.approx(power)


def test_current_back_into_the_supply_past_the_resolution_fails():
    with pytest.raises(ch.CharacterisationError, match="flows back into VDD"):
        ch.leakage_power(ch.LEAKAGE_RESOLUTION * 1.001, SimpleNamespace(vdd=3.3), "case")


@pytest.mark.parametrize("name, level, passes", [
    ("pecan_hv_tiehi", 3.3 - 0.066 + 1e-3, True),
    ("pecan_hv_tiehi", 3.3 - 0.066 - 1e-3, False),
    ("pecan_hv_tielo", 0.066 - 1e-3,       True),
    ("pecan_hv_tielo", 0.066 + 1e-3,       False),
])
def test_tie_output_just_inside_and_past_the_settle_share(tmp_path, name, level, passes):
    output = TIES[name][0]
    bench = tie_bench(tmp_path, name)
    answers = {"supply": "-1e-13", f"level_{output.lower()}": f"{level:.6g}"}
    if passes:
        fake_jobs(tmp_path, bench, "answer", **answers)
        return
    with pytest.raises(ch.CharacterisationError,
                       match=f"{name} leakage state !?{output}: level_{output.lower()} .* "
                             f"not within 2%"):
        fake_jobs(tmp_path, bench, "answer", **answers)


@pytest.mark.parametrize("mode, answers, error, message", [
    ("garbled", {}, ngspice.SimulationError, "garbled measurement line"),
    ("answer", {"level_l_hi": "3.3"}, ngspice.SimulationError, "no reply for supply"),
    ("answer", {"supply": "-1e-13"}, ngspice.SimulationError, "no reply for level_l_hi"),
    ("answer", {"supply": "", "level_l_hi": "3.3"}, ch.CharacterisationError,
     "measurement supply found nothing"),
    ("answer", {"supply": "-1e-13", "level_l_hi": ""}, ch.CharacterisationError,
     "measurement level_l_hi found nothing"),
])
def test_bad_tie_leakage_reply_fails(tmp_path, mode, answers, error, message):
    with pytest.raises(error, match=message):
        fake_jobs(tmp_path, tie_bench(tmp_path, "pecan_hv_tiehi"), mode, **answers)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_subcircuit_ports_read_across_continuations(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pecan_hv_test_1 A B\n+ Y VDD VSS\nX0 Y A VSS VSS m\n.ends\n")
    assert ch.subcircuit_ports(netlist, "pecan_hv_test_1") == ["A", "B", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y VDD VSS\n.ends\n", "no .subckt"),
    (".subckt pecan_hv_test_1 A Y VDD VSS\nX0 Y A VSS VSS m\n", "no .ends"),
    ("garbage without a subcircuit\n", "no .subckt"),
])
def test_unusable_netlist_refused(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.subcircuit_ports(netlist, "pecan_hv_test_1")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="missing"):
        ch.subcircuit_ports(tmp_path / "none.spice", "pecan_hv_test_1")


def test_netlist_ngspice_cannot_read_fails(tmp_path):
    corner = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]
    netlist = tmp_path / "pecan_hv_inv_1.spice"
    netlist.write_text(".subckt pecan_hv_inv_1 A Y VDD VSS\nX0 Y A VDD\n.ends\n")
    source = SimpleNamespace(name="pecan_hv_inv_1", function={"Y": "!A"}, flipflop={},
                             ports=[SimpleNamespace(name=name, direction=direction)
                                    for name, direction in (("A", "input"), ("Y", "output"),
                                                            ("VDD", "inout"),
                                                            ("VSS", "inout"))])
    bench = ch.Bench(source, corner, netlist, pdk_root())
    with pytest.raises(ngspice.SimulationError):
        with bench.session(tmp_path / "work") as session:
            session.operating_point({"v_a": 0.0}, {"supply": "i(vvdd)"})


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_come_from_the_limits_file():
    found = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")
    assert (found["tt"].label, found["ss"].label) == ("tt_3p30V_25C", "ss_3p00V_125C")
    assert ".lib" in found["ss"].model_lines(pdk_root())[1] and \
        found["ss"].model_lines(pdk_root())[1].endswith("cornerMOShv.lib mos_ss")


@pytest.mark.parametrize("text, message", [
    (None,                                       "limits file missing"),
    ("[[corner]\n",                              "garbled, "),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "x"\ntemp = 25\n',
                                                 "garbled, could not convert"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n' * 2,
                                                 "corner tt given twice"),
])
def test_faulty_limits_file_refused(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.corners(limits)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no corner nokit"):
        ch.characterise(ROOT, ["nokit"], 1, tmp_path, ROOT / "lef" / "pecan_hv.lef",
                        tmp_path / "work", pdk_root())


# ----------------------------------------------------------------------------
# Pass and settle limits
# ----------------------------------------------------------------------------

BENCH = SimpleNamespace(vdd=3.0)
REFERENCE = 400e-12


def capture(delay, end=3.0, back=None):
    return {"captured": 1e-9 + delay, "back": back, "end": end}


def test_capture_just_inside_and_past_the_pushout():
    inside = capture(ch.PUSHOUT * REFERENCE - 1e-13)
    past = capture(ch.PUSHOUT * REFERENCE + 1e-13)
    assert ch.captured(inside, BENCH, "rise", 1e-9, REFERENCE)
    assert not ch.captured(past, BENCH, "rise", 1e-9, REFERENCE)


def test_capture_just_inside_and_past_the_end_level():
    low = 3.0 - ch.HELD_SHARE * 3.0
    assert ch.captured(capture(300e-12, end=low + 1e-3), BENCH, "rise", 1e-9, REFERENCE)
    assert not ch.captured(capture(300e-12, end=low - 1e-3), BENCH, "rise", 1e-9, REFERENCE)


def test_capture_refused_when_output_turns_back_or_never_moves():
    assert not ch.captured(capture(300e-12, back=2e-9), BENCH, "rise", 1e-9, REFERENCE)
    assert not ch.captured({"captured": None, "back": None, "end": 3.0}, BENCH, "rise", 1e-9,
                           REFERENCE)


def test_capture_without_end_level_fails():
    with pytest.raises(ch.CharacterisationError, match="found nothing"):
        ch.captured({"captured": 1.3e-9, "back": None, "end": None}, BENCH, "rise", 1e-9,
                    REFERENCE)


def test_settled_just_inside_and_past():
    margin = ch.SETTLED_SHARE * 3.0
    ch.settled({"end": 3.0 - margin + 1e-4}, "end", 3.0, BENCH, "case")
    with pytest.raises(ch.CharacterisationError, match="not within 2%"):
        ch.settled({"end": 3.0 - margin - 1e-4}, "end", 3.0, BENCH, "case")


def test_leakage_steady_just_inside_and_past():
    late = -1.0e-12
    ch.steady(late * (1 + ch.LEAKAGE_SETTLED - 1e-3), late, "case")
    with pytest.raises(ch.CharacterisationError, match="supply current"):
        ch.steady(late * (1 + ch.LEAKAGE_SETTLED + 1e-3), late, "case")


@pytest.mark.parametrize("pairs, expected", [
    ([(2e-15, 3e-15), (4e-15, 1e-15)], (4.0, 3.0)),
    ([(4e-15, 1e-15), (2e-15, 3e-15)], (4.0, 3.0)),
])
def test_pin_capacitance_keeps_the_greater_in_either_order(pairs, expected):
    pins = {"A": {}}
    for pair in pairs:
        ch.greater_capacitance(pins, "A", pair)
    found = (pins["A"]["rise_capacitance"] * 1e3, pins["A"]["fall_capacitance"] * 1e3)
    assert found == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Register energy groups
# ----------------------------------------------------------------------------

def register_results():
    """Stand-in results of every register job, in joules and seconds."""
    square = [[1e-10] * 5 for _ in range(5)]
    line = [1e-14] * 5
    results = {
        "clock": {"tables": {key: square for key in (
            "cell_rise", "rise_transition", "rise_power",
            "cell_fall", "fall_transition", "fall_power")}},
        "clock_power": {"rise_held": line, "fall_held": line, "rise_low": line,
                        "fall_low": line, "capacitance": (3e-15, 3e-15)},
        "data": {"rise_power": line, "fall_power": line, "capacitance": (2e-15, 2e-15)},
        "leakage": [{"state": {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 0}, "power": 1e-12}],
    }
    # Side states in the order of their jobs, each with its own energy
    for k, (c, d) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        results[f"clear{c}{d}"] = {
            "state": {"CLK": c, "D": d},
            "tables": {"cell_fall": square, "fall_transition": square,
                       "fall_power": [[(400 + 10 * k) * 1e-15] * 5 for _ in range(5)]},
            "release_power": [-(70 + k) * 1e-15] * 5, "capacitance": (5e-15, 5e-15)}
        results[f"clear_still{c}{d}"] = {"fall_power": [(90 + 2 * k) * 1e-15] * 5}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal"):
        results[name] = ([[1e-10] * 3 for _ in range(3)], 9)
    for name in ("clock_high", "clock_low", "clear_low"):
        results[name] = ([2e-10] * 3, 3)
    return results


def test_clear_energy_has_a_group_for_each_state_of_clock_and_data(tmp_path):
    corner = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]
    bench = ch.Bench(cell.load(ROOT / "cells", "pecan_hv_dffr_1"), corner,
                     tmp_path / "none.spice", "nokit")
    jobs = [ch.Job(name, bench, None, result) for name, result in register_results().items()]
    text = liberty.library(corner, [ch.assemble(bench, jobs, 82.2528)])
    found = liberty_reader.parse(text, "written").one("cell", "pecan_hv_dffr_1")

    # Release after a clear, -70 to -73 fJ; assertion on a low output, 90 to 96 fJ
    groups = {group.attributes["when"]: group
              for group in found.one("pin", "RESET_B").find("internal_power")}
    assert sorted(groups) == ["!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"]
    for k, when in enumerate(["!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"]):
        rise = liberty_reader.table(groups[when].one("rise_power"))[2]
        fall = liberty_reader.table(groups[when].one("fall_power"))[2]
        assert rise == pytest.approx([-(70 + k) * 1e-3] * 5)
        assert fall == pytest.approx([(90 + 2 * k) * 1e-3] * 5)

    # Clear from a high output, 400 to 430 fJ
    clearing = {group.attributes["when"]: group
                for group in found.one("pin", "Q").find("internal_power")
                if group.attributes["related_pin"] == "RESET_B"}
    assert sorted(clearing) == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    for k, when in enumerate(["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]):
        assert clearing[when].find("rise_power") == []
        fall = liberty_reader.table(clearing[when].one("fall_power"))[2]
        assert fall[1][1] == pytest.approx((400 + 10 * k) * 1e-3)


# ----------------------------------------------------------------------------
# Time step of table runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, load, step", [
    ("pecan_hv_inv_1", 6e-15,   10e-12),
    ("pecan_hv_inv_1", 80e-15,  10e-12),
    ("pecan_hv_inv_1", 2e-15,   10e-12 / 3),
    ("pecan_hv_inv_2", 2e-15,   10e-12 / 6),
    ("pecan_hv_buf_8", 2e-15,   1e-12),
    ("pecan_hv_buf_8", 48e-15,  10e-12),
])
def test_table_step_shrinks_below_the_nominal_load(cell, load, step):
    assert ch.table_step(cell, load) == pytest.approx(step)

# ============================================================================
# test_lag_path.py        lag critical path bench, parsing, deck and run
# ============================================================================

import importlib.util
import subprocess
import sys

import pytest

from pecan import cell, liberty_reader, ngspice
from conftest import CASES, ROOT, pdk_root

BENCH     = ROOT / "benches" / "lag" / "path.py"
CASE      = CASES / "lag_path"
TYPICAL   = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
PS, FF    = 1e-12, 1e-15

spec = importlib.util.spec_from_file_location("lag_path", BENCH)
path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(path)


def case(name):
    """A case file without its banner."""
    lines = (CASE / name).read_text().splitlines(keepends=True)
    while lines and lines[0].startswith(("#", "//")):
        lines.pop(0)
    return "".join(lines)


def blocks(text):
    """Paths of a report, each from its Startpoint line."""
    found = []
    for line in text.splitlines(keepends=True):
        if line.startswith("Startpoint:"):
            found.append("")
        found[-1] += line
    return found


@pytest.fixture(scope="module")
def library():
    return liberty_reader.read(TYPICAL)


@pytest.fixture(scope="module")
def sources():
    names = ("pecan_hv_dffr_1", "pecan_hv_inv_1", "pecan_hv_nand2_1", "pecan_hv_xor2_1",
             "pecan_hv_buf_1")
    return {name: cell.load(ROOT / "cells", name) for name in names}


def corner():
    return ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]


def deck_of(report, parasitics, library, sources):
    route = path.route(path.worst(path.parse_report(report)))
    netlists = {name: CASE / "ports.spice" for name in sources}
    return route, path.build(route, path.parse_spef(parasitics), library, sources,
                             netlists, corner(), pdk_root())


# ----------------------------------------------------------------------------
# Path report
# ----------------------------------------------------------------------------

def test_report_gives_stages_and_the_path_delay():
    found = path.parse_report(case("report.txt"))
    assert len(found) == 1
    route = path.route(found[0])
    assert [(stage.instance, stage.input, stage.output) for stage in route.stages] == [
        ("core.x_q$_DFF_PN0_", "CLK", "Q"), ("_0101_", "A", "Y"), ("_0102_", "B", "Y")]
    assert [stage.output_edge for stage in route.stages] == ["fall", "rise", "fall"]
    assert [stage.net for stage in route.stages] == ["core.x_q", "_0001_", "_0002_"]
    assert route.capture.pin == "core.count[3]$_DFFE_PN0P_/D"
    assert route.clock.slew == pytest.approx(200.0 * PS)

    # Data arrival 1096.50 ps less the launch clock at 342.00 ps
    assert route.delay == pytest.approx(754.50 * PS)
    assert found[0].slack == pytest.approx(3118.00 * PS)


def test_report_with_no_path_fails():
    with pytest.raises(path.PathError, match="holds no path"):
        path.parse_report(case("no_path.txt"))


def test_garbled_line_fails():
    with pytest.raises(path.PathError, match="unparsed line"):
        path.parse_report(case("garbled.txt"))


def test_path_cut_before_its_slack_fails():
    text = case("report.txt")
    with pytest.raises(path.PathError, match="without slack"):
        path.parse_report(text[:text.index("slack (MET)")].rsplit("\n", 1)[0] + "\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_has_the_least_slack_in_either_order(reverse):
    found = blocks(case("two_paths.txt"))
    paths = path.parse_report("".join(reversed(found) if reverse else found))
    assert sorted(p.slack / PS for p in paths) == pytest.approx([2949.61, 3118.00])
    assert path.worst(paths).start == "core.rst_sync_n$_DFF_PN0_"
    assert path.worst(paths, "clk").start == "core.x_q$_DFF_PN0_"
    with pytest.raises(path.PathError, match="no path in group"):
        path.worst(paths, "nogroup")


def test_recovery_path_ends_at_the_clear_pin():
    route = path.route(path.worst(path.parse_report(case("two_paths.txt"))))
    assert route.capture.port == "RESET_B"
    assert route.delay == pytest.approx((1225.91 - 342.00) * PS)


@pytest.mark.parametrize("line", ["Warning: lag_top.v line 3, module not found.",
                                  "Error: sta.tcl line 2, cannot read."])
def test_opensta_warning_or_error_fails(line):
    output = f"{path.REPORT_START}\n{case('report.txt')}{path.REPORT_END}\n{line}\n"
    with pytest.raises(path.PathError, match="OpenSTA says"):
        path.report_text(output, "sta.out")


def test_output_without_report_markers_fails():
    with pytest.raises(path.PathError, match="markers missing"):
        path.report_text(case("report.txt"), "sta.out")


def test_missing_parasitics_file_fails(tmp_path):
    with pytest.raises(path.PathError, match="missing"):
        path.run_sta(tmp_path, ROOT / "blocks" / "lag" / "lag_top.v", TYPICAL,
                     ROOT / "blocks" / "lag" / "lag.sdc", tmp_path / "6_final.spef")


# ----------------------------------------------------------------------------
# Parasitics and deck
# ----------------------------------------------------------------------------

def test_deck_loads_wire_and_off_path_pins(library, sources):
    route, deck = deck_of(case("report.txt"), case("parasitics.txt"), library, sources)

    # Wire totals 5, 10 and 2 fF; buffer A falling, register RESET_B and NAND A rising
    expected = [5.0 + 3.22209, 10.0 + 20.0854 + 5.7517, 2.0]
    assert [load / FF for load in deck.loads] == pytest.approx(expected, abs=1e-4)
    nodes = [part.nodes for part in deck.parts]
    assert nodes[0] == {"CLK": "clock", "D": "data", "RESET_B": "vdd", "Q": "n0"}
    assert nodes[2] == {"A": "vdd", "B": "n1", "Y": "n2"}
    assert nodes[3] == {"CLK": "vss", "D": "n2", "RESET_B": "vdd", "Q": "captured"}
    assert "c1 n1 0 3.58371e-14" in deck.text


def test_deck_clock_ramp_has_the_reported_slew(library, sources):
    route, deck = deck_of(case("report.txt"), case("parasitics.txt"), library, sources)

    # 200 ps from 20 % to 80 % is a full ramp of 333 ps
    start, end = deck.clock[-2][0], deck.clock[-1][0]
    assert end - start == pytest.approx(200.0 * PS / 0.6)
    assert (start + end) / 2 == pytest.approx(deck.edge_at)

    # Q falls at the measured edge, so data ends low
    assert deck.data[0][1] == pytest.approx(3.3) and deck.data[-1][1] == 0.0


def test_report_load_that_disagrees_with_the_parasitics_fails(library, sources):
    report = case("report.txt").replace("     3   41.70  250.00", "     3   83.40  250.00")
    with pytest.raises(path.PathError, match="modelled load"):
        deck_of(report, case("parasitics.txt"), library, sources)


def test_missing_parasitics_net_fails(library, sources):
    with pytest.raises(path.PathError, match="no \\*D_NET _0002_"):
        deck_of(case("report.txt"), case("parasitics_missing_net.txt"), library, sources)


def test_parasitics_with_pin_capacitance_fails():
    with pytest.raises(path.PathError, match="PIN_CAP is INPUT_OUTPUT"):
        path.parse_spef(case("parasitics_pin_cap.txt"))


def test_garbled_parasitics_line_fails():
    text = case("parasitics.txt").replace("*D_NET *11 0.002", "*D_NET *11 0.0O2")
    with pytest.raises(path.PathError, match="not a number"):
        path.parse_spef(text)


@pytest.mark.parametrize("pin, edge, output_edge, level", [
    ("B", "fall", "rise", 1),
    ("B", "fall", "fall", 0),
    ("A", "rise", "rise", 0),
    ("A", "rise", "fall", 1),
])
def test_xor_side_input_gives_the_reported_sense(sources, pin, edge, output_edge, level):
    side = "A" if pin == "B" else "B"
    assert path.side_state(sources["pecan_hv_xor2_1"], pin, edge, "X", output_edge) == \
        {side: level}


def test_nand_edge_of_the_wrong_sense_fails(sources):
    with pytest.raises(path.PathError, match="0 side states"):
        path.side_state(sources["pecan_hv_nand2_1"], "B", "rise", "Y", "rise")


# ----------------------------------------------------------------------------
# Measurement and comparison
# ----------------------------------------------------------------------------

def measured(**changes):
    values = {"clock_mid": 1.0e-9,
              "n0_mid": 1.43e-9, "n0_held": 3.3,
              "n1_mid": 1.63e-9, "n1_held": 0.0,
              "n2_mid": 1.75e-9, "n2_held": 3.3}
    values.update(changes)
    return values


def test_arrivals_count_from_the_clock_edge():
    route = path.route(path.parse_report(case("report.txt"))[0])
    assert [value / PS for value in path.arrivals(route, measured(), 3.3)] == \
        pytest.approx([430.0, 630.0, 750.0])


@pytest.mark.parametrize("changes, message", [
    ({"n2_mid": None}, "does not fall"),
    ({"clock_mid": None}, "clock edge was not found"),
    ({"n1_held": 3.3}, "is not at 0 V"),
])
def test_failed_measure_fails(changes, message):
    route = path.route(path.parse_report(case("report.txt"))[0])
    with pytest.raises(path.PathError, match=message):
        path.arrivals(route, measured(**changes), 3.3)


@pytest.mark.parametrize("spice, within", [
    (1100.1, False),
    (1099.9, True),
    (900.1,  True),
    (899.9,  False),
])
def test_ratio_just_past_the_tolerance_fails(spice, within):
    ratio, passed = path.compare(1000.0 * PS, spice * PS)
    assert ratio == pytest.approx(spice / 1000.0)
    assert passed is within


@pytest.mark.parametrize("sta, spice, message", [
    (0.0,  1e-9,         "OpenSTA path delay is 0 s"),
    (1e-9, -1e-9,        "ngspice path delay is -1e-09 s"),
    (1e-9, float("nan"), "ngspice path delay is nan s"),
])
def test_delay_that_is_not_positive_fails(sta, spice, message):
    with pytest.raises(path.PathError, match=message):
        path.compare(sta, spice)


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group", [None, "clk"])
def test_lag_path_agrees_with_opensta(tmp_path, group):
    """The worst path, and the worst through logic in group clk."""
    command = [sys.executable, str(BENCH), "--pdk-root", str(pdk_root()),
               "--out", str(tmp_path)]
    if group:
        command += ["--group", group]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("lag path: PASS"), run.stdout

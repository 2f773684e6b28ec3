# ============================================================================
# test_lag_path.py        lag path bench, report, netlist, deck and run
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
DERATE    = 1.05
NS, PS    = 1e-9, 1e-12
FF        = 1e-15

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
        if found:
            found[-1] += line
    return found


def netlist(text=None):
    return path.read_netlist(case("netlist.v") if text is None else text)


def routed(report=None, start=None, text=None):
    """The route of the one path of a report, or of the path from one start point."""
    paths = path.parse_report(case("report.txt") if report is None else report)
    chosen = [each for each in paths if start is None or each.start == start]
    assert len(chosen) == 1
    return path.route(chosen[0], netlist(text), DERATE)


@pytest.fixture(scope="module")
def library():
    return liberty_reader.read(TYPICAL)


@pytest.fixture(scope="module")
def sources():
    names = ("pecan_hv_dffr_1", "pecan_hv_inv_1", "pecan_hv_nand2_1", "pecan_hv_nor2_1",
             "pecan_hv_xor2_1", "pecan_hv_buf_1")
    return {name: cell.load(ROOT / "cells", name) for name in names}


def corner():
    return ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]


def deck_of(route, library, sources, parasitics=None):
    netlists = {name: CASE / "ports.spice" for name in sources}
    text = case("parasitics.txt") if parasitics is None else parasitics
    return path.build(route, path.parse_spef(text), library, sources, netlists, corner(),
                      pdk_root())


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def test_report_gives_stages_from_the_netlist():
    route = routed()
    assert [(stage.instance, stage.input, stage.output) for stage in route.stages] == [
        ("core.x_q$_DFF_PN0_", "CLK", "Q"), ("_0101_", "A", "Y"), ("_0102_", "B", "Y")]
    assert [stage.input_edge for stage in route.stages] == ["rise", "fall", "rise"]
    assert [stage.output_edge for stage in route.stages] == ["fall", "rise", "fall"]
    assert [stage.net for stage in route.stages] == ["core.x_q", "_0001_", "_0002_"]
    assert route.capture.pin == "core.count[3]$_DFFE_PN0P_/D"
    assert route.start.slew == pytest.approx(0.2 * NS)

    # Data arrival 1.0965 ns less the launch clock at 0.3420 ns, less the derate
    assert route.delay == pytest.approx(0.7545 * NS / DERATE)
    assert route.path.slack == pytest.approx(2.9180 * NS)


def test_port_path_starts_at_the_port_row():
    route = routed(case("paths.txt"), "clear")
    assert not route.launched
    assert route.start.pin == "clear" and route.start.edge == "fall"
    assert route.start.time == pytest.approx(1.3722 * NS)
    assert route.start.slew == pytest.approx(0.0466 * NS)
    assert [(stage.instance, stage.input, stage.output) for stage in route.stages] == [
        ("input3", "A", "X"), ("_0104_", "A", "Y")]
    assert route.delay == pytest.approx((1.8128 - 1.3722) * NS / DERATE)


def test_recovery_path_ends_at_the_clear_pin():
    route = routed(case("paths.txt"), "core.rst_sync_n$_DFF_PN0_")
    assert route.capture.port == "RESET_B"
    assert route.path.group == "asynchronous"
    assert route.delay == pytest.approx((1.0217 - 0.3420) * NS / DERATE)


def test_report_with_no_path_fails():
    with pytest.raises(path.PathError, match="holds no path"):
        path.parse_report(case("no_path.txt"))


def test_garbled_line_fails():
    with pytest.raises(path.PathError, match="unparsed line '3   41.7000"):
        path.parse_report(case("garbled.txt"))


@pytest.mark.parametrize("cut, message", [
    ("slack (MET)",          "without slack"),
    ("data arrival time",    "without data arrival time"),
    ("Path Type: max",       "without kind"),
])
def test_report_cut_short_fails(cut, message):
    text = case("report.txt")
    with pytest.raises(path.PathError, match=message):
        path.parse_report(text[:text.index(cut)].rsplit("\n", 1)[0] + "\n")


def test_report_cut_inside_a_row_fails():
    text = case("report.txt")
    cut = text.index("1.0960 v _0102_/Y") + len("1.0960 v _01")
    with pytest.raises(path.PathError, match="unparsed line"):
        path.parse_report(text[:cut] + "\n")


def test_min_path_fails():
    with pytest.raises(path.PathError, match="a min path"):
        path.parse_report(case("report.txt").replace("Path Type: max", "Path Type: min"))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_have_the_least_slack_in_either_order(reverse):
    found = blocks(case("paths.txt"))
    paths = path.parse_report("".join(reversed(found) if reverse else found))
    assert sorted(each.slack / NS for each in paths) == pytest.approx(
        [2.1282, 2.1733, 2.7538, 2.9180])

    # The port path leads group clk, the recovery path the register-launched ones
    assert path.worst(paths, "clk").start == "clear"
    assert path.worst_launched(paths).start == "core.rst_sync_n$_DFF_PN0_"
    with pytest.raises(path.PathError, match="no path in group"):
        path.worst(paths, "nogroup")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_follow_the_slacks_when_they_swap(reverse):
    text = case("paths.txt").replace("2.9180   slack", "1.0000   slack")
    found = blocks(text)
    paths = path.parse_report("".join(reversed(found) if reverse else found))
    assert path.worst(paths, "clk").start == "core.x_q$_DFF_PN0_"
    assert path.worst_launched(paths).start == "core.x_q$_DFF_PN0_"


def test_report_with_no_register_launched_path_fails():
    found = blocks(case("paths.txt"))
    ports = [block for block in found if "(input port clocked by clk)" in block]
    assert len(ports) == 2
    paths = path.parse_report("".join(ports))
    assert path.worst(paths, "clk").start == "clear"
    with pytest.raises(path.PathError, match="no path in the report starts at a register"):
        path.worst_launched(paths)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_is_read_from_the_constraints():
    assert path.late_derate(case("effective.sdc")) == pytest.approx(1.05)


def test_derate_of_cells_and_nets_apart_is_read():
    text = case("effective.sdc").replace(
        "set_timing_derate -late 1.050000",
        "set_timing_derate -late 1.050000 -cell_delay\nset_timing_derate -late 1.050000 -net_delay")
    assert path.late_derate(text) == pytest.approx(1.05)


@pytest.mark.parametrize("old, new, message", [
    ("set_timing_derate -late 1.050000", "",                                  "no late derate"),
    ("set_timing_derate -late 1.050000", "set_timing_derate -late 1.05 -cell_delay",
     "covers cell delays alone"),
    ("set_timing_derate -late 1.050000", "set_timing_derate -late 1.05 -cell_delay\n"
     "set_timing_derate -late 1.04 -net_delay",                               "differ"),
    ("set_timing_derate -late 1.050000", "set_timing_derate -late 1.1 [get_cells _0101_]",
     "not read"),
    ("set_timing_derate -late 1.050000", "set_timing_derate -late 1.O5",     "not a number"),
])
def test_missing_or_unread_derate_fails(old, new, message):
    with pytest.raises(path.PathError, match=message):
        path.late_derate(case("effective.sdc").replace(old, new))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_gives_cells_nets_and_ports():
    found = netlist()
    assert found.cells["core.count[3]$_DFFE_PN0P_"] == "pecan_hv_dffr_1"
    assert found.net_of("core.count[3]$_DFFE_PN0P_", "Q") == "count[1]"
    assert found.net_of("", "clear") == "clear"
    assert found.ports["count[0]"] == "output"
    assert sorted(found.loads("_0001_", ("_0101_", "Y"))) == [
        ("_0102_", "B"), ("_0103_", "A"), ("core.y_q$_DFF_PN0_", "RESET_B")]


def test_stage_input_that_is_not_unique_fails():
    text = case("netlist.v").replace(".A(\\core.y_q ),\n    .B(_0001_),\n    .Y(_0002_)",
                                     ".A(_0001_),\n    .B(_0001_),\n    .Y(_0002_)")
    with pytest.raises(path.PathError, match="input of _0102_ on net _0001_ cannot be found "
                                             "uniquely in the netlist \\(pins: A, B\\)"):
        routed(text=text)


def test_stage_off_the_driven_net_fails():
    text = case("netlist.v").replace(".B(_0001_),\n    .Y(_0002_)", ".B(_0006_),\n    .Y(_0002_)")
    with pytest.raises(path.PathError, match="cannot be found uniquely in the netlist "
                                             "\\(pins: none\\)"):
        routed(text=text)


def test_fanout_that_disagrees_with_the_netlist_fails():
    report = case("report.txt").replace("     3   41.7000", "     4   41.7000")
    with pytest.raises(path.PathError, match="fanout 4 in the report, 3 pins"):
        routed(report)


def test_cell_that_disagrees_with_the_netlist_fails():
    text = case("netlist.v").replace("pecan_hv_inv_1 _0101_", "pecan_hv_buf_1 _0101_")
    with pytest.raises(path.PathError, match="has _0101_ as pecan_hv_buf_1"):
        routed(text=text)


# The reader's own refusals are tested in tests/test_netlist.py. Here one of
# them reaches the bench as its error, and the bench refuses an assign.
@pytest.mark.parametrize("old, new, message", [
    ("module lag_top", "module lag", "no module lag_top"),
    (" pecan_hv_tiehi", " assign _0005_ = net2;\n pecan_hv_tiehi", "an assign joins"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(path.PathError, match=message):
        netlist(case("netlist.v").replace(old, new, 1))


# ----------------------------------------------------------------------------
# Sense of each stage
# ----------------------------------------------------------------------------

def test_endpoint_sense_that_disagrees_with_its_driver_fails():
    report = case("report.txt").replace("1.0965 v core.count", "1.0965 ^ core.count")
    with pytest.raises(path.PathError, match="has \\^ on the net that _0102_/Y drives v"):
        routed(report)


def test_stage_sense_that_the_cell_cannot_give_fails(library, sources):
    report = case("report.txt").replace("1.0960 v _0102_", "1.0960 ^ _0102_") \
        .replace("1.0965 v core.count", "1.0965 ^ core.count")
    with pytest.raises(path.PathError, match="0 side states take B rise to Y rise"):
        deck_of(routed(report), library, sources)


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


# ----------------------------------------------------------------------------
# Parasitics and deck
# ----------------------------------------------------------------------------

def test_deck_loads_wire_and_off_path_pins(library, sources):
    deck = deck_of(routed(), library, sources)

    # Wire totals 5, 10 and 2 fF; buffer A falling, register RESET_B and NAND A rising
    expected = [5.0 + 3.22209, 10.0 + 20.0854 + 5.7517, 2.0]
    assert [load / FF for load in deck.loads] == pytest.approx(expected, abs=1e-4)
    nodes = [part.nodes for part in deck.parts]
    assert nodes[0] == {"CLK": "clock", "D": "data", "RESET_B": "vdd", "Q": "n0"}
    assert nodes[2] == {"A": "vdd", "B": "n1", "Y": "n2"}
    assert nodes[3] == {"CLK": "vss", "D": "n2", "RESET_B": "vdd", "Q": "captured"}
    assert "c1 n1 0 3.58371e-14" in deck.text


def test_deck_clock_ramp_has_the_reported_slew(library, sources):
    deck = deck_of(routed(), library, sources)

    # 200 ps from 20 % to 80 % is a full ramp of 333 ps
    clock, data = deck.sources["vclock"], deck.sources["vdata"]
    start, end = clock[-2][0], clock[-1][0]
    assert end - start == pytest.approx(200.0 * PS / 0.6)
    assert (start + end) / 2 == pytest.approx(deck.edge_at)

    # Q falls at the measured edge, so data ends low
    assert data[0][1] == pytest.approx(3.3) and data[-1][1] == 0.0


def test_deck_drives_the_port_net_with_the_reported_slew(library, sources):
    deck = deck_of(routed(case("paths.txt"), "clear"), library, sources)
    assert list(deck.sources) == ["vport"]
    assert "vport port 0 pwl(0 0 1 0)" in deck.text

    # 46.6 ps from 20 % to 80 %, falling as the port does
    (_, high), (start, before), (end, after) = deck.sources["vport"]
    assert (high, before, after) == (pytest.approx(3.3), pytest.approx(3.3), 0.0)
    assert end - start == pytest.approx(46.6 * PS / 0.6)
    assert (start + end) / 2 == pytest.approx(deck.edge_at)
    nodes = [part.nodes for part in deck.parts]
    assert nodes[0] == {"A": "port", "X": "n0"}
    assert nodes[1] == {"A": "n0", "B": "vss", "Y": "n1"}
    assert nodes[2] == {"CLK": "vss", "D": "n1", "RESET_B": "vdd", "Q": "captured"}


def test_deck_of_the_recovery_path(library, sources):
    deck = deck_of(routed(case("paths.txt"), "core.rst_sync_n$_DFF_PN0_"), library, sources)
    nodes = [part.nodes for part in deck.parts]
    assert nodes[-1] == {"CLK": "vss", "D": "vss", "RESET_B": "n1", "Q": "captured"}
    assert deck.sources["vdata"][-1][1] == pytest.approx(3.3)


def test_report_load_that_disagrees_with_the_parasitics_fails(library, sources):
    report = case("report.txt").replace("     3   41.7000", "     3   83.4000")
    with pytest.raises(path.PathError, match="modelled load"):
        deck_of(routed(report), library, sources)


def test_missing_parasitics_net_fails(library, sources):
    with pytest.raises(path.PathError, match="no \\*D_NET _0002_"):
        deck_of(routed(), library, sources, case("parasitics_missing_net.txt"))


def test_parasitics_with_pin_capacitance_fails():
    with pytest.raises(path.PathError, match="PIN_CAP is INPUT_OUTPUT"):
        path.parse_spef(case("parasitics_pin_cap.txt"))


def test_garbled_parasitics_line_fails():
    text = case("parasitics.txt").replace("*D_NET *11 0.002", "*D_NET *11 0.0O2")
    with pytest.raises(path.PathError, match="not a number"):
        path.parse_spef(text)


# ----------------------------------------------------------------------------
# Measurement and comparison
# ----------------------------------------------------------------------------

def measured(**changes):
    values = {"start_mid": 1.0e-9,
              "n0_fall": 1.41e-9, "n0_rise": None, "n0_held": 3.3,
              "n1_rise": 1.60e-9, "n1_fall": None, "n1_held": 0.0,
              "n2_fall": 1.72e-9, "n2_rise": None, "n2_held": 3.3}
    values.update(changes)
    return values


def test_arrivals_count_from_the_start_point():
    assert [value / PS for value in path.arrivals(routed(), measured(), 3.3)] == \
        pytest.approx([410.0, 600.0, 720.0])


@pytest.mark.parametrize("changes, message", [
    ({"n2_fall": None},                  "does not switch"),
    ({"start_mid": None},                "edge of core.x_q\\$_DFF_PN0_/CLK was not found"),
    ({"n1_held": 3.3},                   "is not at 0 V"),
    ({"n1_rise": None, "n1_fall": 1.6e-9}, "_0101_/Y falls first in ngspice, the report has "
                                           "it rise"),
    ({"n0_rise": 1.30e-9},               "core.x_q\\$_DFF_PN0_/Q rises first in ngspice"),
])
def test_failed_measure_or_sense_fails(changes, message):
    with pytest.raises(path.PathError, match=message):
        path.arrivals(routed(), measured(**changes), 3.3)


def underated(route):
    """signoff's arrival of each stage and of the endpoint."""
    return [route.arrival(stage.time) for stage in route.stages] + \
        [route.arrival(route.capture.time)]


@pytest.mark.parametrize("factor, within", [
    (1.101, False),
    (1.099, True),
    (0.901, True),
    (0.899, False),
])
def test_stage_just_past_the_tolerance_fails(factor, within):
    route = routed()
    signoff = underated(route)
    spice = signoff[:3]
    spice[1] *= factor
    found = path.comparisons(route, spice)
    assert [item.signoff for item in found] == pytest.approx(signoff)
    assert found[1].ratio == pytest.approx(factor)
    assert [item.within for item in found] == [True, within, True, True]


@pytest.mark.parametrize("factor, within", [(1.101, False), (1.099, True)])
def test_end_just_past_the_tolerance_fails(factor, within):
    route = routed()
    signoff = underated(route)
    spice = signoff[:2] + [signoff[3] * factor]
    found = path.comparisons(route, spice)
    assert found[-1].ratio == pytest.approx(factor)
    assert found[-1].within is within


def test_errors_that_cancel_at_the_end_still_fail():
    route = routed()
    signoff = underated(route)
    spice = [signoff[0] * 1.15, signoff[1] * 1.12, signoff[3]]
    found = path.comparisons(route, spice)
    assert [item.within for item in found] == [False, False, True, True]


@pytest.mark.parametrize("spice, message", [
    ([0.0, 6e-10, 7e-10],          "ngspice arrival is 0 s"),
    ([4e-10, 6e-10, float("nan")], "ngspice arrival is nan s"),
    ([4e-10, 6e-10],               "2 ngspice arrivals for 3 stages"),
])
def test_arrival_that_is_not_positive_fails(spice, message):
    with pytest.raises(path.PathError, match=message):
        path.comparisons(routed(), spice)


def test_table_names_the_underated_arrivals():
    route = routed()
    found = path.comparisons(route, underated(route)[:3])
    lines = path.table(route, found).splitlines()
    assert lines[0].split() == ["stage", "pin", "cell", "edge", "signoff", "ps", "ngspice",
                                "ps", "ratio"]
    assert lines[1].split() == ["0", "core.x_q$_DFF_PN0_/Q", "pecan_hv_dffr_1", "v", "409.5",
                                "409.5", "1.000"]
    assert lines[-1].split()[:4] == ["end", "core.count[3]$_DFFE_PN0P_/D", "pecan_hv_dffr_1",
                                     "v"]


# ----------------------------------------------------------------------------
# Signoff run folder
# ----------------------------------------------------------------------------

def run_folder(tmp_path):
    """A signoff run of the case files, laid out as signoff writes it."""
    run = path.Run.of(tmp_path / "lag", corner().label)
    for source, target in (("paths.txt", run.report), ("effective.sdc", run.sdc),
                           ("netlist.v", run.netlist), ("parasitics.txt", run.spef)):
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(case(source))
    return run


def bench(tmp_path, capsys):
    code = path.main(["--signoff", str(tmp_path / "lag"), "--out", str(tmp_path / "out"),
                      "--pdk-root", str(pdk_root())])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("name", ["report", "sdc", "netlist", "spef"])
def test_missing_file_of_the_run_fails(tmp_path, capsys, name):
    run = run_folder(tmp_path)
    getattr(run, name).unlink()
    code, out = bench(tmp_path, capsys)
    assert code == 1
    assert out.splitlines()[-1].startswith(f"lag path: FAIL {getattr(run, name)} missing")


def test_run_without_a_derate_fails(tmp_path, capsys):
    run = run_folder(tmp_path)
    run.sdc.write_text(case("effective.sdc").replace("set_timing_derate -late 1.050000\n", ""))
    code, out = bench(tmp_path, capsys)
    assert code == 1
    assert "no late derate" in out.splitlines()[-1]


def test_run_folder_paths_follow_signoff():
    run = path.Run.of(ROOT / "build" / "signoff" / "lag", "tt_3p30V_25C")
    folder = ROOT / "build" / "signoff" / "lag"
    assert run.report == folder / "timing" / "func" / "tt_3p30V_25C" / "setup.rpt"
    assert run.sdc == folder / "timing" / "func" / "tt_3p30V_25C" / "effective.sdc"
    assert run.netlist == folder / "layout" / "final.v"
    assert run.spef == folder / "parasitics" / "tt_3p30V_25C.spef"


# ----------------------------------------------------------------------------
# Signed-off block
# ----------------------------------------------------------------------------

def test_lag_paths_agree_with_signoff(tmp_path):
    """Both paths of the last run of signoff/lag.toml; without build/signoff/lag it fails."""
    command = [sys.executable, str(BENCH), "--pdk-root", str(pdk_root()),
               "--out", str(tmp_path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("lag path: PASS"), run.stdout
    assert "lag path clk: " in run.stdout and "lag path register: " in run.stdout

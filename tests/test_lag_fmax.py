# ============================================================================
# test_lag_fmax.py        lag bench, OpenSTA reports and the fmax figure
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "lag"))
import fmax  # noqa: E402

RUNS     = CASES / "lag_fmax"
ESTIMATE = (RUNS / "estimate.txt").read_text()
RETIMED  = (RUNS / "retimed.txt").read_text()
FIGURE   = re.compile(r"\s*([\w.]+)\s*=\s*(\S+)\s*")


def read(text):
    return fmax.read_run(text, "case")


def edited(text, *pairs):
    """text with each (old, new, count) replaced exactly count times."""
    for old, new, count in pairs:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    return text


def reversed_paths(text, section):
    """text with the path reports of one section in reverse order."""
    head, rest = text.split(f"{fmax.MARKER} {section}\n")
    marker = rest.index(fmax.MARKER)
    paths = ["Startpoint:" + part for part in rest[:marker].split("Startpoint:")[1:]]
    assert len(paths) >= 2
    return head + f"{fmax.MARKER} {section}\n" + "".join(reversed(paths)) + rest[marker:]


def hold_slack(arrival, slack, flag):
    return edited(ESTIMATE, ("1.0936", arrival, 3),
                  ("0.0690   slack (MET)", f"{slack}   slack ({flag})", 1),
                  ("worst slack min 0.0690", f"worst slack min {slack}", 1))


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_formula_at_hand_point():
    # 4.0 ns less 1.5 ns of slack leaves 2.5 ns, or 400 MHz
    assert fmax.first_estimate(4.0, 1.5) == pytest.approx(400.0, rel=1e-12)


@pytest.mark.parametrize("slack, expected", [(0.0001, 1000 / 3.9999), (-0.0001, 1000 / 4.0001)])
def test_slack_just_past_zero(slack, expected):
    estimate = fmax.first_estimate(4.0, slack)
    assert estimate == pytest.approx(expected, rel=1e-12)
    assert (estimate > 250.0) == (slack > 0)


@pytest.mark.parametrize("slack", [4.0, 4.0001])
def test_slack_of_a_whole_period_fails(slack):
    with pytest.raises(fmax.BenchError, match="is not positive"):
        fmax.first_estimate(4.0, slack)


@pytest.mark.parametrize("slack", [0.0277, -0.0277])
def test_retimed_slack_just_inside(slack):
    fmax.require_retimed(2.7794, slack)


@pytest.mark.parametrize("slack", [0.0279, -0.0279])
def test_retimed_slack_just_outside_fails(slack):
    with pytest.raises(fmax.BenchError, match="lies outside 0.0278 ns of zero"):
        fmax.require_retimed(2.7794, slack)


# ----------------------------------------------------------------------------
# Stored runs
# ----------------------------------------------------------------------------

def test_estimate_run_reads():
    run = read(ESTIMATE)
    assert run.clock == fmax.Clock("clk", 4.0, (0.0, 0.5), "clk")
    assert (run.worst_max.check, run.worst_max.slack) == ("output setup", 1.2206)
    assert (run.worst_max.start, run.worst_max.end) == ("core.count_00[1]$_DFFE_PN0P_",
                                                        "count_00[1]")
    assert (run.worst_min.check, run.worst_min.slack) == ("hold", 0.0690)
    assert (run.worst_min.start, run.worst_min.end) == ("y_sign", "core.y_sign_q$_DFF_PN0_")
    assert run.spares == ("spare_dffr_1/CLK (unclocked register/latch pin)",
                          "spare_dffr_1_q (unconstrained endpoint)")
    assert len(run.open_drivers) == 4
    fmax.require_min_met(run, "case")


def test_retimed_run_reads():
    run = read(RETIMED)
    assert run.clock.period == 2.7794
    assert (run.worst_max.check, run.worst_max.slack, run.worst_max.met) == (
        "output setup", 0.0, False)
    fmax.require_retimed(run.clock.period, run.worst_max.slack)


@pytest.mark.parametrize("section, least, other", [
    ("max", ("output setup", 1.2206), ("recovery", 1.5273)),
    ("min", ("hold", 0.0690), ("removal", 0.6201)),
])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_path_in_both_orders(section, least, other, swap):
    text = reversed_paths(ESTIMATE, section) if swap else ESTIMATE
    paths = fmax.parse_paths(fmax.sections(text, "case")[section], section, "case")
    assert [(path.check, path.slack) for path in paths] == ([least, other] if swap
                                                            else [other, least])
    found = fmax.worst(paths)
    assert (found.check, found.slack) == least
    assert getattr(read(text), f"worst_{section}") == found


@pytest.mark.parametrize("arrival, slack, flag, passes", [("1.0247", "0.0001", "MET", True),
                                                          ("1.0245", "-0.0001", "VIOLATED", False)])
def test_hold_slack_just_past_zero(arrival, slack, flag, passes):
    run = read(hold_slack(arrival, slack, flag))
    assert run.worst_min.slack == float(slack)
    if passes:
        fmax.require_min_met(run, "case")
    else:
        with pytest.raises(fmax.BenchError, match="hold slack -0.0001 ns"):
            fmax.require_min_met(run, "case")


def test_negative_removal_fails():
    text = edited(ESTIMATE, ("1.4912", "0.8701", 3),
                  ("0.6201   slack (MET)", "-0.0010   slack (VIOLATED)", 1),
                  ("worst slack min 0.0690", "worst slack min -0.0010", 1))
    run = read(text)
    assert run.worst_min.check == "removal"
    with pytest.raises(fmax.BenchError, match="removal slack -0.0010 ns"):
        fmax.require_min_met(run, "case")


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------

def test_report_with_no_path_fails():
    head, rest = ESTIMATE.split(f"{fmax.MARKER} max\n")
    text = head + f"{fmax.MARKER} max\nNo paths found.\n" + rest[rest.index(fmax.MARKER):]
    with pytest.raises(fmax.BenchError, match="the max report has no path"):
        read(text)


def test_truncated_report_fails():
    with pytest.raises(fmax.BenchError, match="report ends before section"):
        read(ESTIMATE[:len(ESTIMATE) // 2])


def test_missing_section_fails():
    text = edited(ESTIMATE, (f"{fmax.MARKER} min\n", "", 1))
    with pytest.raises(fmax.BenchError, match="'worst' where 'min' was due"):
        read(text)


def test_error_line_fails():
    text = edited(ESTIMATE, (f"{fmax.MARKER} max\n",
                             f"Error 511: estimate.tcl line 1, report_checks command failed.\n"
                             f"{fmax.MARKER} max\n", 1))
    with pytest.raises(fmax.BenchError, match="sta reports 'Error 511"):
        read(text)


@pytest.mark.parametrize("old, new, message", [
    ("1.2206   slack (MET)", "1.22O6   slack (MET)", "slack line"),
    ("1.2206   slack (MET)", "1.2306   slack (MET)", "has slack 1.2306 but required 3.0000"),
    ("1.5273   slack (MET)", "1.5273   slack (VIOLATED)", "slack 1.5273 is marked VIOLATED"),
    ("output external delay", "output external skew", "has 0 check lines"),
    ("Path Group: asynchronous\nPath Type: max\n", "Path Group: asynchronous\nPath Type: min\n",
     "min path in the max report"),
    ("worst slack max 1.2206", "worst slack max 1.5273", "report_worst_slack gives max 1.5273"),
    ("worst slack max 1.2206", "worst slack max INF", "no path"),
    (" time 1ns", " time 1ps", "time unit is 1ps"),
    ("clock clk 4.000000 0.0 0.5", "clock clk 4.0x0000 0.0 0.5", "clock line does not parse"),
    ("clock clk 4.000000 0.0 0.5\n", "clock clk 4.000000 0.0 0.5\nclock fast 2.000000 0.0 0.5\n",
     "2 clocks"),
    ("source clk port", "source clk pin", "needs one port as source"),
    ("Found 0 partially unannotated drivers.\n", "", "no count of partially unannotated"),
    ("open clkload3/Y\n", "", "drivers without parasitics: clkload3/Y"),
    ("  spare_dffr_1/CLK", "  core.valid$_DFF_PN0_/CLK",
     r"check_setup lists unclocked register/latch pin: core.valid\$_DFF_PN0_/CLK"),
    ("Warning: There is 1 unconstrained endpoint.\n  spare_dffr_1_q",
     "Warning: There is 1 input port missing set_input_delay.\n  spare_in",
     "check_setup lists input port missing set_input_delay: spare_in"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(fmax.BenchError, match=message):
        read(edited(ESTIMATE, (old, new, 1)))


# ----------------------------------------------------------------------------
# Corner and inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("given, environ, corner", [("ss", {}, "ss"),
                                                    (None, {"SIGNOFF_CORNER": "tt"}, "tt"),
                                                    ("tt", {"SIGNOFF_CORNER": "tt"}, "tt")])
def test_corner_source(given, environ, corner):
    assert fmax.corner_of(given, environ) == corner


@pytest.mark.parametrize("given, environ, message", [
    ("tt", {"SIGNOFF_CORNER": "ss"}, "--corner tt but SIGNOFF_CORNER is ss"),
    (None, {}, "no corner"),
    ("../tt", {}, "not a plain lower-case name"),
])
def test_corner_source_fails(given, environ, message):
    with pytest.raises(fmax.BenchError, match=message):
        fmax.corner_of(given, environ)


def test_corner_liberty_of_the_library():
    assert fmax.corner_liberty("tt") == ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
    assert fmax.corner_liberty("ss") == ROOT / "lib" / "pecan_hv_ss_3p00V_125C.lib"


@pytest.mark.parametrize("names, message", [
    ([], "found none"),
    (["pecan_hv_tt_3p30V_25C.lib", "pecan_hv_tt_3p60V_25C.lib"],
     "found pecan_hv_tt_3p30V_25C.lib, pecan_hv_tt_3p60V_25C.lib"),
])
def test_corner_liberty_fails(tmp_path, names, message):
    for name in names:
        (tmp_path / name).write_text("library (x) { }\n")
    with pytest.raises(fmax.BenchError, match=message):
        fmax.corner_liberty("tt", tmp_path)


# ----------------------------------------------------------------------------
# Whole bench on the stand-in sta
# ----------------------------------------------------------------------------

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Arguments of a bench run whose sta prints the stored runs."""
    tools = tmp_path / "bin"
    tools.mkdir()
    sta = tools / "sta"
    sta.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{RUNS / "fake_sta.py"}" "$@"\n')
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_STA_CASES", str(RUNS))
    monkeypatch.delenv("FAKE_STA_STATUS", raising=False)

    views = []
    for name in ("6_final.v", "6_final.spef", "lag.sdc"):
        (tmp_path / name).write_text("")
        views.append(tmp_path / name)
    return ["--corner", "tt", "--work", str(tmp_path / "work"), "--netlist", str(views[0]),
            "--spef", str(views[1]), "--sdc", str(views[2])]


def run_main(arguments, capsys):
    status = fmax.main(arguments, environ={})
    return status, capsys.readouterr().out.splitlines()


def test_bench_prints_one_figure(stand_in, tmp_path, capsys):
    status, lines = run_main(stand_in, capsys)
    assert status == 0
    assert [line for line in lines if "=" in line] == ["fmax_mhz = 359.79"]
    assert FIGURE.fullmatch(lines[-1]).groups() == ("fmax_mhz", "359.79")
    assert any("first estimate 359.79 MHz from 1 / (4.0000 ns - 1.2206 ns)" in line
               for line in lines)
    assert "create_clock -name {clk} -period 2.7794 -waveform {0.0000 1.3897}" in (
        tmp_path / "work" / "retimed.tcl").read_text()
    assert (tmp_path / "work" / "fmax_report.txt").read_text().splitlines() == lines


def test_retimed_clock_not_applied_fails(stand_in, tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    shutil.copy(RUNS / "estimate.txt", runs)
    (runs / "retimed.txt").write_text(edited(RETIMED, ("clock clk 2.779400", "clock clk 4.000000",
                                                       1)))
    monkeypatch.setenv("FAKE_STA_CASES", str(runs))
    status, lines = run_main(stand_in, capsys)
    assert status == 1
    assert lines[-1] == ("lag fmax: FAIL tt retimed run: clock period is 4.000000 ns, "
                         "not 2.7794 ns")


def test_sta_crash_fails(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_STA_STATUS", "139")
    status, lines = run_main(stand_in, capsys)
    assert status == 1
    assert lines[-1] == "lag fmax: FAIL estimate run: sta exited with 139, see estimate.log"


def test_missing_sta_fails(stand_in, tmp_path, monkeypatch, capsys):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, lines = run_main(stand_in, capsys)
    assert status == 1
    assert lines[-1] == "lag fmax: FAIL sta is not on PATH"


def test_missing_netlist_fails(stand_in, tmp_path, capsys):
    (tmp_path / "6_final.v").unlink()
    status, lines = run_main(stand_in, capsys)
    assert status == 1
    assert lines[-1].startswith("lag fmax: FAIL netlist missing: ")


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

def test_routed_block_at_tt(tmp_path):
    views = [fmax.NETLIST, fmax.SPEF]
    if not all(path.is_file() for path in views):
        absent = ", ".join(str(path.relative_to(ROOT)) for path in views if not path.is_file())
        pytest.fail(f"{absent} missing: make block runs before the unit tests")

    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lag" / "fmax.py"),
                             "--corner", "tt", "--work", str(tmp_path)],
                            cwd=ROOT, env=environ, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = [FIGURE.fullmatch(line) for line in result.stdout.splitlines() if "=" in line]
    assert len(figures) == 1 and figures[0] and figures[0][1] == "fmax_mhz"
    assert float(figures[0][2]) > 0
    assert "retimed slack" in result.stdout

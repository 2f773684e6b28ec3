# ============================================================================
# test_lag_states.py        lag bench against the state table
# ============================================================================

import json
import shutil
import subprocess

import pytest

from conftest import ROOT

DESIGN  = json.loads((ROOT / "designs" / "lag.json").read_text())
TABLE   = ROOT / "tests" / "cases" / "lag_states.csv"
PATCH   = ROOT / "tests" / "faults" / "lag_state.patch"
MODELS  = ROOT / "verilog" / "pecan_hv.v"
RTL     = [ROOT / name for name in DESIGN["files"]]
BENCH   = [ROOT / name for name in DESIGN["bench"]["files"]]
RUNS    = DESIGN["bench"]["plusargs"]
PERIOD  = f"+period_ns={DESIGN['clocks'][0]['period_ns']:g}"
OPTIONS = ["--binary", "--timing", "--timescale", DESIGN["bench"]["timescale"], "-Wno-fatal",
           "-j", "2", "--top-module", DESIGN["bench"]["top"]]
TIMEOUT = 60

STATES  = ("pp", "p0", "pm", "0p", "00", "0m", "mp", "m0", "mm")
PM_LINE = "0,1,1,1,+1,-1,count_pm"
P0_LINE = "0,1,0,0,+1,0,count_p0"
ZP_LINE = "0,0,0,1,0,+1,count_0p"


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def verilator():
    path = shutil.which("verilator")
    if path is None:
        pytest.fail("verilator is not installed, so the lag bench cannot be built")
    return path


def build(folder, sources, defines=()):
    """The bench built with Verilator into folder, as signoff builds it."""
    command = [verilator(), *OPTIONS, *defines, "--Mdir", str(folder / "obj"), "-o", "lag_tb",
               *map(str, sources), str(MODELS), *map(str, BENCH)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"verilator failed: {(result.stderr or result.stdout).strip()[-2000:]}")
    return folder / "obj" / "lag_tb"


def run(binary, plusargs, period=PERIOD):
    """Printed lines of one run, from the project's root, with the period last."""
    command = [str(binary), "+verilator+quiet", *plusargs.split(), *period.split()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=TIMEOUT)
    lines = [line for line in result.stdout.splitlines() if not line.startswith("- ")]
    assert lines, f"{plusargs}: no output, exit {result.returncode}: {result.stderr.strip()}"
    return lines


def failures(lines):
    return [line for line in lines if line.startswith("BENCH FAIL")]


def passed(lines):
    return lines[-1] == "BENCH PASS" and not failures(lines)


def copy_of(tmp_path, edit):
    """The block's RTL in a project folder of its own, with edit applied."""
    folder = tmp_path / "blocks" / "lag"
    folder.mkdir(parents=True)
    for path in RTL:
        shutil.copy(path, folder)
    edit(tmp_path)
    return [folder / path.name for path in RTL]


def apply_patch(root):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the lag_state fault cannot be applied")
    with PATCH.open() as text:
        result = subprocess.run(["patch", "-p1", "-d", str(root)], stdin=text,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def step_of_two(root):
    # Deliberate test bug: count_mm advances by two
    replace(root / "blocks" / "lag" / "lag.v",
            "count_mm <= count_mm + 8'd1", "count_mm <= count_mm + 8'd2")


def inverted_spare_input(root):
    # Deliberate test bug: spare_inv_1 takes its tie inverted
    replace(root / "blocks" / "lag" / "lag_top.v",
            "spare_inv_1   (.A(spare_low)", "spare_inv_1   (.A(~spare_low)")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("rtl"), RTL)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swapped")
    return build(folder, copy_of(folder, apply_patch))


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("doubled")
    return build(folder, copy_of(folder, step_of_two))


@pytest.fixture(scope="module")
def spare_fault(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spare")
    return build(folder, copy_of(folder, inverted_spare_input))


def table_copy(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "lag_states.csv"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# State table
# ----------------------------------------------------------------------------

def table_rows():
    lines = [line.strip() for line in TABLE.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert lines[0] == "x_sign,x_mag,y_sign,y_mag,x,y,counter"
    return [line.split(",") for line in lines[1:]]


def test_table_holds_sixteen_codes_and_nine_counters():
    rows = table_rows()
    codes = {tuple(row[:4]) for row in rows}
    assert len(rows) == 16 and len(codes) == 16
    assert sorted({row[6] for row in rows}) == sorted(f"count_{state}" for state in STATES)


def test_table_holds_both_zero_codes():
    by_counter = {}
    for row in table_rows():
        by_counter.setdefault(row[6], []).append(",".join(row[:4]))
    assert sorted(by_counter["count_00"]) == ["0,0,0,0", "0,0,1,0", "1,0,0,0", "1,0,1,0"]
    assert sorted(by_counter["count_p0"]) == ["0,1,0,0", "0,1,1,0"]
    assert sorted(by_counter["count_0p"]) == ["0,0,0,1", "1,0,0,1"]
    assert sorted(by_counter["count_0m"]) == ["0,0,1,1", "1,0,1,1"]
    assert sorted(by_counter["count_m0"]) == ["1,1,0,0", "1,1,1,0"]
    assert by_counter["count_pm"] == ["0,1,1,1"] and by_counter["count_mp"] == ["1,1,0,1"]


# ----------------------------------------------------------------------------
# RTL
# ----------------------------------------------------------------------------

def test_runs_within_bounds():
    assert 1 <= len(RUNS) <= 12
    assert "+test=workload" in RUNS


@pytest.mark.parametrize("plusargs", RUNS)
def test_rtl_passes(bench, plusargs):
    lines = run(bench, plusargs)
    assert passed(lines), "\n".join(lines[-5:])
    figure = [line for line in lines if line.startswith("FIGURE cycles ")]
    assert len(figure) == 1 and int(figure[0].split()[2]) > 100


def test_workload_cycles(bench):
    lines = run(bench, "+test=workload")
    assert "FIGURE cycles 20011" in lines


@pytest.mark.parametrize("period", ["+period_ns=5.5", ""])
def test_other_period_passes(bench, period):
    assert passed(run(bench, "+test=reset", period))


@pytest.mark.parametrize("plusargs, period, message", [
    ("+test=nothing", PERIOD, "unknown test 'nothing'"),
    ("", PERIOD, "unknown test ''"),
    ("+test=states", "+period_ns=0", "period_ns 0.000000 is not positive"),
    ("+test=states", "+period_ns=-4", "period_ns -4.000000 is not positive"),
])
def test_bad_run_fails(bench, plusargs, period, message):
    assert run(bench, plusargs, period) == [f"BENCH FAIL {message}"]


# ----------------------------------------------------------------------------
# Faults in the RTL
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("plusargs", RUNS)
def test_swapped_enables_fail(swapped, plusargs):
    lines = run(swapped, plusargs)
    assert not passed(lines)
    assert any(line.startswith("BENCH FAIL count_p0 = ") for line in failures(lines))


@pytest.mark.parametrize("plusargs", RUNS)
def test_step_of_two_fails(doubled, plusargs):
    lines = run(doubled, plusargs)
    assert not passed(lines)
    assert failures(lines) and all(line.startswith("BENCH FAIL count_mm = 2, expected 1")
                                   for line in failures(lines))


def test_spare_level_fails(spare_fault):
    lines = run(spare_fault, "+test=states")
    assert failures(lines) == ["BENCH FAIL spare_inv_1_y = 0, expected 1 at cycle 1 (test=states)"]


# ----------------------------------------------------------------------------
# Faults in the table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (PM_LINE, "0,1,1,2,+1,-1,count_pm", ":12: code 0,1,1,2 is not four bits"),
    (PM_LINE, "0,1,1,1,+1,-1", ":12: 6 fields, not 7"),
    (PM_LINE, PM_LINE + ",spare", ":12: 8 fields, not 7"),
    (PM_LINE, "0,1,1,1,+1,-2,count_pm", ":12: values +1 and -2 are not +1, 0 or -1"),
    (PM_LINE, "0,1,1,1,+1,-1,count_px", ":12: unknown counter count_px"),
    (PM_LINE, "0,1,1,1,+1,-1,count_mp", ":12: counter count_mp does not hold x = +1, y = -1"),
    (PM_LINE, "0,1,0,1,+1,+1,count_pp", ":12: code 0,1,0,1 listed twice"),
    (PM_LINE + "\n", "", ": codes missing: 0,1,1,1"),
    ("x_sign,x_mag,y_sign,y_mag,x,y,counter", "x_sign,x_mag,y_sign,y_mag,x,y",
     ":8: header is not x_sign,x_mag,y_sign,y_mag,x,y,counter"),
])
def test_garbled_table_fails(bench, tmp_path, old, new, message):
    path = table_copy(tmp_path, old, new)
    lines = run(bench, f"+test=states +table={path}")
    assert lines == [f"BENCH FAIL {path}{message}"]


def test_table_of_comments_fails(bench, tmp_path):
    path = tmp_path / "lag_states.csv"
    path.write_text("# lag_states.csv\n")
    assert run(bench, f"+test=states +table={path}") == [f"BENCH FAIL {path}: no header"]


def test_missing_table_fails(bench, tmp_path):
    path = tmp_path / "lag_states.csv"
    lines = run(bench, f"+test=states +table={path}")
    assert lines == [f"BENCH FAIL {path}: state table missing"]


def test_exchanged_codes_fail(bench, tmp_path):
    # (+1, 0) and (0, +1) trade codes, so each advances the other's counter
    path = table_copy(tmp_path, P0_LINE, "0,0,0,1,+1,0,count_p0")
    path.write_text(path.read_text().replace(ZP_LINE, "0,1,0,0,0,+1,count_0p", 1))
    lines = run(bench, f"+test=states +table={path}")
    assert not passed(lines)
    named = {line.split()[2] for line in failures(lines)}
    assert named == {"count_p0", "count_0p"}


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def lint(defines, sources):
    command = [verilator(), "--lint-only", "--timing", "-Wno-fatal", "--top-module", "lag_tb",
               *defines, *map(str, sources), *map(str, BENCH)]
    return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)


def test_lag_alone_takes_the_lag():
    lag = [path for path in RTL if path.name == "lag.v"]
    assert lint(["-DLAG_ALONE"], lag).returncode == 0
    assert "lag_top" in lint([], lag).stderr


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="verilator is not installed"):
        build(tmp_path, RTL)

# ============================================================================
# test_lag_judge.py        lag fmax against the specification's rows
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "lag"))
import judge  # noqa: E402

LIMITS = ROOT / "signoff" / "pecan.limits.toml"

ROWS = """
[[spec]]
name    = "lag_fmax_ss"
figure  = "lag.fmax_mhz"
min     = 250
corners = ["ss"]

[[spec]]
name    = "lag_fmax_tt_goal"
figure  = "lag.fmax_mhz"
min     = 500
stretch = true
corners = ["tt"]
"""


def fake(values):
    def measure(corner, work):
        return values[corner], [f"fmax_mhz = {values[corner]:.2f}"]
    return measure


def run(tmp_path, text, values):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    return judge.main([str(limits), "--work", str(tmp_path)], measure=fake(values))


def test_specification_rows():
    table = judge.rows(LIMITS.read_text())
    assert [(row.name, row.corner, row.minimum, row.stretch) for row in table] == [
        ("lag_fmax_ss", "ss", 250.0, False), ("lag_fmax_tt_goal", "tt", 500.0, True)]


@pytest.mark.parametrize("ss, status", [(249.99, 1), (250.0, 0), (250.01, 0)])
def test_binding_row_at_its_limit(tmp_path, capsys, ss, status):
    assert run(tmp_path, ROWS, {"ss": ss, "tt": 360.0}) == status
    word = "FAIL" if status else "PASS"
    assert f"lag fmax: {word} lag_fmax_ss {ss:.2f} MHz at ss, min 250" in capsys.readouterr().out


def test_stretch_row_gates_nothing(tmp_path, capsys):
    assert run(tmp_path, ROWS, {"ss": 261.8, "tt": 359.79}) == 0
    assert "lag_fmax_tt_goal 359.79 MHz at tt, min 500, not met" in capsys.readouterr().out


def test_max_row_just_past(tmp_path):
    text = ROWS.replace("min     = 250", "max     = 260")
    assert run(tmp_path, text, {"ss": 260.01, "tt": 360.0}) == 1
    assert run(tmp_path, text, {"ss": 259.99, "tt": 360.0}) == 0


def test_each_corner_judged_by_its_own_figure(tmp_path):
    # The corners' figures swapped would pass ss and fail nothing.
    assert run(tmp_path, ROWS, {"ss": 240.0, "tt": 360.0}) == 1
    assert run(tmp_path, ROWS, {"ss": 360.0, "tt": 240.0}) == 0


@pytest.mark.parametrize("text, message", [
    ("[[spec\nname = 1\n", "limits.toml"),
    ("[[spec]]\nname = \"ring\"\nfigure = \"ring.stage_ps\"\nmax = 100\n", "no row of lag.fmax_mhz"),
    ("[[spec]]\nname = \"lag\"\nfigure = \"lag.fmax_mhz\"\ncorners = [\"ss\"]\n", "no min or max"),
    ("[[spec]]\nname = \"lag\"\nfigure = \"lag.fmax_mhz\"\nmin = 250\n", "names no corner"),
])
def test_garbled_rows_fail(tmp_path, capsys, text, message):
    assert run(tmp_path, text, {"ss": 300.0, "tt": 300.0}) == 1
    assert message in capsys.readouterr().out


def test_missing_limits_fail(tmp_path, capsys):
    assert judge.main([str(tmp_path / "none.toml")], measure=fake({})) == 1
    assert "limits file missing" in capsys.readouterr().out


def test_failed_bench_fails(tmp_path, capsys):
    def broken(corner, work):
        raise judge.JudgeError(f"bench at {corner}: lag fmax: FAIL sta is not on PATH")
    limits = tmp_path / "limits.toml"
    limits.write_text(ROWS)
    assert judge.main([str(limits)], measure=broken) == 1
    assert "lag fmax: FAIL bench at ss" in capsys.readouterr().out

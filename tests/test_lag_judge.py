# ============================================================================
# test_lag_judge.py        lag fmax against the block's clock period
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "lag"))
import judge  # noqa: E402

LIMITS = ROOT / "signoff" / "lag.limits.toml"

CLOCK = """
[[corner]]
name = "tt_3p30V_25C"
role = "typical"

[[corner]]
name = "ss_3p00V_125C"
role = "slow"

[[timing.clock]]
name      = "clk"
period_ns = 4.0

[[goal]]
figure = "lag_fmax_ss_mhz"
value  = "1000 / (period_ns - setup_slack_func_ss_3p00V_125C_ns)"

[[goal]]
figure = "lag_fmax_tt_mhz"
value  = "1000 / (period_ns - setup_slack_func_tt_3p30V_25C_ns)"
"""


def fake(values):
    def measure(corner, work):
        return values[corner], [f"fmax_mhz = {values[corner]:.2f}"]
    return measure


def run(tmp_path, text, values):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    return judge.main([str(limits), "--work", str(tmp_path)], measure=fake(values))


def test_rows_of_the_locked_limits():
    table = judge.rows(LIMITS.read_text())
    assert [(row.name, row.corner, row.minimum) for row in table] == [
        ("lag_fmax_ss_mhz", "ss", 250.0), ("lag_fmax_tt_mhz", "tt", None)]


@pytest.mark.parametrize("ss, status", [(249.99, 1), (250.0, 0), (250.01, 0)])
def test_slow_corner_at_the_clock_period(tmp_path, capsys, ss, status):
    assert run(tmp_path, CLOCK, {"ss": ss, "tt": 360.0}) == status
    word = "FAIL" if status else "PASS"
    assert f"lag fmax: {word} lag_fmax_ss_mhz {ss:.2f} MHz at ss, min 250" \
        in capsys.readouterr().out


def test_typical_corner_recorded_without_a_bound(tmp_path, capsys):
    assert run(tmp_path, CLOCK, {"ss": 261.8, "tt": 100.0}) == 0
    assert "lag_fmax_tt_mhz 100.00 MHz at tt, recorded without a bound" \
        in capsys.readouterr().out


def test_period_sets_the_bound(tmp_path):
    text = CLOCK.replace("period_ns = 4.0", "period_ns = 5.0")
    assert run(tmp_path, text, {"ss": 199.99, "tt": 360.0}) == 1
    assert run(tmp_path, text, {"ss": 200.01, "tt": 360.0}) == 0


def test_each_corner_judged_by_its_own_figure(tmp_path):
    # The corners' figures swapped would pass ss and fail nothing.
    assert run(tmp_path, CLOCK, {"ss": 240.0, "tt": 360.0}) == 1
    assert run(tmp_path, CLOCK, {"ss": 360.0, "tt": 240.0}) == 0


def test_slow_role_follows_the_corner_names(tmp_path):
    text = CLOCK.replace('role = "slow"', 'role = "typical"', 1) \
        .replace('role = "typical"', 'role = "slow"', 1)
    assert [(row.corner, row.minimum) for row in judge.rows(text)] == [
        ("ss", None), ("tt", 250.0)]


@pytest.mark.parametrize("text, message", [
    ("[[corner\nname = 1\n", "limits.toml"),
    (CLOCK.replace('role = "slow"', 'role = "fast"'), "no corner with role slow"),
    (CLOCK.replace("[[timing.clock]]", "[[timing.port]]"), "0 clocks, the lag has one"),
    (CLOCK + '\n[[timing.clock]]\nname = "aux"\nperiod_ns = 8.0\n', "2 clocks"),
    (CLOCK.replace("period_ns = 4.0", 'period_ns = "4.0"'), "clock clk has no period_ns"),
    (CLOCK.replace("period_ns = 4.0", "period_ns = 0"), "clock clk has no period_ns"),
    (CLOCK.replace("lag_fmax_ss_mhz", "lag_power_ss_mw"), "no goal lag_fmax_ss_mhz"),
])
def test_garbled_limits_fail(tmp_path, capsys, text, message):
    assert run(tmp_path, text, {"ss": 300.0, "tt": 300.0}) == 1
    assert message in capsys.readouterr().out


def test_missing_limits_fail(tmp_path, capsys):
    assert judge.main([str(tmp_path / "none.toml")], measure=fake({})) == 1
    assert "limits file missing" in capsys.readouterr().out


def test_failed_bench_fails(tmp_path, capsys):
    def broken(corner, work):
        raise judge.JudgeError(f"bench at {corner}: lag fmax: FAIL sta is not on PATH")
    limits = tmp_path / "limits.toml"
    limits.write_text(CLOCK)
    assert judge.main([str(limits)], measure=broken) == 1
    assert "lag fmax: FAIL bench at ss" in capsys.readouterr().out

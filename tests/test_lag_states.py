# ============================================================================
# test_lag_states.py        lag state-table test and its checker
# ============================================================================

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "lag"))
import states  # noqa: E402

TABLE_TEXT = (ROOT / "tests" / "cases" / "lag_states.csv").read_text()
PP, P0, ZERO, MM = (0, 1, 0, 1), (0, 1, 0, 0), (1, 0, 1, 0), (1, 1, 1, 1)


@pytest.fixture(scope="module")
def state_table():
    return states.load_table()


@pytest.fixture(scope="module")
def steps():
    return states.stream()


@pytest.fixture(scope="module")
def expected(steps, state_table):
    return states.model(steps, state_table)


def log_text(checkpoints, steps):
    """The log lag_tb.v prints when the RTL matches the model."""
    lines = []
    for checkpoint in checkpoints:
        counts = " ".join(f"{state}={checkpoint.counts[state]}" for state in states.STATES)
        lines.append(f"check step={checkpoint.step} p_sign={int(checkpoint.product < 0)} "
                     f"p_mag={int(checkpoint.product != 0)} {counts}")
    lines.append(f"end steps={steps}")
    return "\n".join(lines) + "\n"


def edited(checkpoints, index, **counts):
    changed = list(checkpoints)
    changed[index] = states.Checkpoint(changed[index].step, {**changed[index].counts, **counts},
                                       changed[index].product)
    return changed


def judge_main(tmp_path, text, capsys):
    path = tmp_path / "lag_tb.log"
    path.write_text(text)
    code = states.main(["--log", str(path)])
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# State table
# ----------------------------------------------------------------------------

def test_table_holds_both_zero_codes(state_table):
    by_state = {}
    for code, (_, _, state) in state_table.items():
        by_state.setdefault(state, []).append(code)
    assert sorted(by_state) == sorted(states.STATES)
    assert sorted(by_state["00"]) == [(0, 0, 0, 0), (0, 0, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0)]
    assert sorted(by_state["p0"]) == [(0, 1, 0, 0), (0, 1, 1, 0)]
    assert sorted(by_state["0m"]) == [(0, 0, 1, 1), (1, 0, 1, 1)]
    assert by_state["pm"] == [(0, 1, 1, 1)] and by_state["mp"] == [(1, 1, 0, 1)]


@pytest.mark.parametrize("old, new, message", [
    ("0,1,1,1,+1,-1,count_pm", "0,1,1,1,+1,-1,count_mp", "does not hold"),
    ("0,1,1,1,+1,-1,count_pm\n", "", "15 codes"),
    ("0,1,1,1,+1,-1,count_pm", "0,1,0,1,+1,+1,count_pp", "appears twice"),
    ("0,1,1,1,+1,-1,count_pm", "0,1,1,2,+1,-1,count_pm", "not four bits"),
    ("0,1,1,1,+1,-1,count_pm", "0,1,1,1,+1,-2,count_pm", "not +1, 0 or -1"),
    ("x_sign,x_mag,y_sign,y_mag,x,y,counter", "x_sign,x_mag,y_sign,y_mag,x,y", "header"),
])
def test_table_refused(old, new, message):
    assert old in TABLE_TEXT
    with pytest.raises(states.StateError, match=re.escape(message)):
        states.read_table(TABLE_TEXT.replace(old, new, 1))


def test_missing_table(tmp_path):
    with pytest.raises(states.StateError, match="state table missing"):
        states.load_table(tmp_path / "lag_states.csv")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_model_by_hand(state_table):
    # rst_n rises in step 3. The synchroniser passes it at the edges of steps
    # 3 and 4, step 5 registers the first sample and sets valid, and step 6
    # counts it.
    steps = [
        states.Step(PP, rst_n=0, check=1),
        states.Step(PP, rst_n=0, check=1),
        states.Step(PP, rst_n=1, rst_ps=300, check=1),
        states.Step(PP, check=1),
        states.Step(MM, check=1),
        states.Step(ZERO, check=1),
        states.Step(P0, check=1),
        states.Step(PP, clear=1, check=1),
        states.Step(PP, check=1),
    ]
    got = [(checkpoint.step, {state: count for state, count in checkpoint.counts.items() if count},
            checkpoint.product) for checkpoint in states.model(steps, state_table)]
    assert got == [
        (1, {}, 0),
        (2, {}, 0),
        (3, {}, 0),
        (4, {}, 0),
        (5, {}, 1),
        (6, {"mm": 1}, 0),
        (7, {"mm": 1, "00": 1}, 0),
        (8, {}, 1),
        (9, {"pp": 1}, 1),
    ]


def test_model_wraps_and_resets(state_table):
    steps = [states.Step(MM, rst_n=1, rst_ps=2500)] + [states.Step(MM)] * 259
    steps[-1] = states.Step(MM, check=1)
    steps += [states.Step(MM, rst_n=0, rst_ps=1200, check=1)]
    first, second = states.model(steps, state_table)
    # 260 steps, of which the first three pass reset and set valid
    assert first.counts["mm"] == 257 - 256
    assert second.counts == dict.fromkeys(states.STATES, 0)


def test_stream_exercises_the_lag(steps, state_table):
    assert states.stream_problems(steps, state_table) == []
    counted, largest = states.coverage(steps, state_table)
    assert len(counted) == 16 and largest > 256
    assert states.stream() == steps


def test_stream_problems_found(state_table):
    steps = [states.Step(PP, rst_n=0), states.Step(ZERO, rst_n=1, rst_ps=4000)]
    steps += [states.Step(PP)] * 20 + [states.Step(PP, check=1)]
    found = " / ".join(states.stream_problems(steps, state_table))
    for text in ("codes never counted", "no state counts past 256", "fewer than 3",
                 "zero sample within four cycles", "moves outside its cycle",
                 "clear never asserted", "fewer than twice"):
        assert text in found


# ----------------------------------------------------------------------------
# Checker on crafted logs
# ----------------------------------------------------------------------------

def test_crafted_log_passes(tmp_path, capsys, steps, expected):
    code, out = judge_main(tmp_path, log_text(expected, len(steps)), capsys)
    assert code == 0
    assert f"lag states: PASS {len(steps)} samples" in out


def test_counter_one_off(tmp_path, capsys, steps, expected):
    index = 20
    count = expected[index].counts["0m"]
    text = log_text(edited(expected, index, **{"0m": (count + 1) % 256}), len(steps))
    code, out = judge_main(tmp_path, text, capsys)
    assert code == 1
    assert out.splitlines() == [f"lag states: FAIL count_0m at step {expected[index].step} "
                                f"(checkpoint {index + 1}): {(count + 1) % 256}, "
                                f"expected {count}"]


def test_two_counters_swapped(tmp_path, capsys, steps, expected):
    index = len(expected) - 1
    counts = expected[index].counts
    assert counts["p0"] != counts["0p"]
    text = log_text(edited(expected, index, p0=counts["0p"], **{"0p": counts["p0"]}), len(steps))
    code, out = judge_main(tmp_path, text, capsys)
    assert code == 1
    assert "lag states: FAIL count_p0 at step" in out
    assert "lag states: FAIL count_0p at step" in out


def test_product_wrong(tmp_path, capsys, steps, expected):
    index = next(index for index, checkpoint in enumerate(expected) if checkpoint.product < 0)
    text = log_text(expected, len(steps)).splitlines()
    text[index] = text[index].replace("p_sign=1", "p_sign=0")
    code, out = judge_main(tmp_path, "\n".join(text) + "\n", capsys)
    assert code == 1 and "lag states: FAIL p_sign at step" in out


def test_missing_log(tmp_path, capsys):
    assert states.main(["--log", str(tmp_path / "lag_tb.log")]) == 1
    assert "lag states: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace(" mm=", " mm=x")] + lines[1:], "count_mm reads"),
    (lambda lines: [lines[0].replace(" mm=0", "")] + lines[1:], "checkpoint without count_mm"),
    (lambda lines: [lines[0] + " pp=0"] + lines[1:], "count_pp given twice"),
    (lambda lines: [lines[0].replace("pp=0", "pp=256")] + lines[1:], "past 8 bits"),
    (lambda lines: lines[:-1], "no end line"),
    (lambda lines: lines[:5] + lines[6:], "checkpoints, the stream"),
    (lambda lines: lines[:-1] + ["end steps=12"], "simulation ran 12 steps"),
    (lambda lines: ["error stimulus line 7 does not parse"] + lines, "line does not parse"),
    (lambda lines: lines + ["check step=1"], "line after the end line"),
    (lambda lines: [], "no end line"),
])
def test_garbled_log(tmp_path, capsys, steps, expected, edit, message):
    lines = log_text(expected, len(steps)).splitlines()
    code, out = judge_main(tmp_path, "\n".join(edit(lines)) + "\n", capsys)
    assert code == 1
    assert out.startswith("lag states: FAIL") and message in out


def test_missing_simulator(tmp_path, monkeypatch, steps):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(states.StateError, match="iverilog is not installed"):
        states.simulate(steps, tmp_path / "build")


# ----------------------------------------------------------------------------
# RTL
# ----------------------------------------------------------------------------

def test_rtl_matches_table(tmp_path, capsys, steps):
    assert states.main(["--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"lag states: PASS {len(steps)} samples")
    assert (tmp_path / "lag_tb.log").exists()

# ============================================================================
# test_div2_bench.py        divider bench search and the deck runner
# ============================================================================

import math
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402

DECK       = ROOT / "benches" / "div2.sp"
TEXT       = DECK.read_text()
INPUTS     = CASES / "div2"
IDEAL      = INPUTS / "ideal_cells.spice"
TOGGLE     = INPUTS / "toggle.spice"
CLOCK_TO_Q = 50e-12
CONSTANT   = re.compile(r"^let (\w+) += (\S+)$", re.M)
PARAMETER  = re.compile(r"^\.param (\w+) += (\d+)([pn])$", re.M)
SCALE      = {"p": 1e-12, "n": 1e-9}


def constant(name, text=TEXT):
    found = [value for key, value in CONSTANT.findall(text) if key == name]
    assert len(found) == 1, name
    return float(found[0])


def parameter(name):
    found = [(value, unit) for key, value, unit in PARAMETER.findall(TEXT) if key == name]
    assert len(found) == 1, name
    value, unit = found[0]
    return float(value) * SCALE[unit]


LOW        = constant("low_mhz")
HIGH       = constant("high_mhz")
RESOLUTION = constant("resolution")
MAX_STEPS  = constant("max_steps")
CYCLES     = constant("cycles")
FIRST      = parameter("first")
NEEDED     = math.ceil(math.log2((HIGH - LOW) / RESOLUTION))


def with_constant(folder, name, value):
    """A copy of the deck with one search constant replaced."""
    lines = [line for line in TEXT.splitlines() if CONSTANT.match(line)
             and CONSTANT.match(line).group(1) == name]
    assert len(lines) == 1, name
    copy = folder / "div2.sp"
    copy.write_text(TEXT.replace(lines[0], f"let {name} = {value}"))
    return copy


def toggle(folder, limit_mhz, clock_to_q=CLOCK_TO_Q):
    """Netlists of the toggle stand-in whose fmax is limit_mhz."""
    delays = folder / "delays.spice"
    delays.write_text(f".param toggle_clock_to_q = {clock_to_q:.6e}\n"
                      f".param toggle_loop = {1e-6 / limit_mhz:.9e}\n")
    return [TOGGLE, IDEAL, delays]


def search(folder, netlists, deck_path=DECK):
    return deck.run(deck_path, "tt", netlists, folder / "run", bench="div2")


def output(folder):
    return (folder / "run" / deck.OUTPUT).read_text()


# ----------------------------------------------------------------------------
# Figure against the known limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, clock_to_q", [(1234.5679, 100e-12), (2439.0244, 300e-12)])
def test_fmax_at_known_limit(tmp_path, limit, clock_to_q):
    result = search(tmp_path, toggle(tmp_path, limit, clock_to_q))
    assert len(result.figures) == 1
    assert limit - RESOLUTION <= result.values("fmax_mhz")[0] <= limit


def test_steps_of_a_full_search(tmp_path):
    search(tmp_path, toggle(tmp_path, 1234.5679))
    assert f"div2: {NEEDED} steps" in output(tmp_path)
    assert MAX_STEPS >= NEEDED


# ----------------------------------------------------------------------------
# Ends of the bracket
# ----------------------------------------------------------------------------

def test_low_end_just_inside(tmp_path):
    limit = LOW * 1.01
    result = search(tmp_path, toggle(tmp_path, limit))
    assert limit - RESOLUTION <= result.values("fmax_mhz")[0] <= limit


def test_low_end_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, toggle(tmp_path, LOW * 0.99))
    assert "the low end" in output(tmp_path)
    assert "fmax_mhz" not in output(tmp_path)


def test_high_end_just_inside(tmp_path):
    limit = HIGH * 0.99
    result = search(tmp_path, toggle(tmp_path, limit))
    assert limit - RESOLUTION <= result.values("fmax_mhz")[0] <= limit


def test_high_end_divides(tmp_path):
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, toggle(tmp_path, HIGH * 1.01))
    assert "the high end" in output(tmp_path)
    assert "fmax_mhz" not in output(tmp_path)


# ----------------------------------------------------------------------------
# Step limit
# ----------------------------------------------------------------------------

def test_step_limit_met(tmp_path):
    copy = with_constant(tmp_path, "max_steps", NEEDED)
    result = search(tmp_path, toggle(tmp_path, 1234.5679), copy)
    assert 1234.5679 - RESOLUTION <= result.values("fmax_mhz")[0] <= 1234.5679


def test_step_limit_exceeded(tmp_path):
    copy = with_constant(tmp_path, "max_steps", NEEDED - 1)
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, toggle(tmp_path, 1234.5679), copy)
    assert f"{NEEDED - 1} steps leave" in output(tmp_path)
    assert "fmax_mhz" not in output(tmp_path)


# ----------------------------------------------------------------------------
# Cycle count
# ----------------------------------------------------------------------------

def stalled(folder, edges):
    """Netlists of a toggle whose clock stops after so many edges at the low end."""
    stop = folder / "stall.spice"
    stop.write_text(f".param stall_time = {FIRST + (edges - 0.5) * 1e-6 / LOW:.9e}\n")
    return [INPUTS / "stall.spice", IDEAL, stop]


def test_clock_stopped_in_last_counted_cycle(tmp_path):
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, stalled(tmp_path, CYCLES - 1))
    assert f"the low end {LOW:g} MHz does not divide" in output(tmp_path)


def test_clock_stopped_after_counted_cycles(tmp_path):
    # Faster clocks end their runs before the stop, and the loop is 250 ps
    result = search(tmp_path, stalled(tmp_path, CYCLES))
    assert f"low end {LOW:g} MHz divides" in output(tmp_path)
    assert 4000 - RESOLUTION <= result.values("fmax_mhz")[0] <= 4000


# ----------------------------------------------------------------------------
# Dividers that fail the criterion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["stuck", "follower", "quarter", "unreset"])
def test_wrong_divider_gives_no_figure(tmp_path, case):
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, [INPUTS / f"{case}.spice", IDEAL])
    assert "the low end" in output(tmp_path)


def test_missing_divider_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="exit status 1"):
        search(tmp_path, [IDEAL])


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_expected_figures_of_div2():
    assert deck.expected("div2") == ["fmax_mhz"]


def test_expected_figures_of_unknown_bench():
    with pytest.raises(deck.DeckError, match="no spec row"):
        deck.expected("nobench")


def test_figures_in_print_order():
    lines = ["div2: step 1", "fmax_mhz = 1200.5", "other = 3", "fmax_mhz = 900"]
    found = deck.figures(lines, ["fmax_mhz"], "case")
    assert found == [("fmax_mhz", 1200.5), ("other", 3.0), ("fmax_mhz", 900.0)]


@pytest.mark.parametrize("lines, message", [
    (["div2: 13 steps"], "no figure fmax_mhz"),
    (["fmax_mhz = 12o0"], "garbled"),
    (["fmax_mhz = nan"], "garbled"),
    (["fmax_mhz = 1200", "stage_ps = 6O"], "garbled"),
    (["fmax_mhz = 1e999"], "is 1e999"),
    (["fmax_mhz = 1200", "Error: no such vector clk"], "ngspice says"),
    (["fmax_mhz = 1200", "doAnalyses: TRAN:  Timestep too small"], "ngspice says"),
])
def test_figures_refused(lines, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.figures(lines, ["fmax_mhz"], "case")


def test_unknown_corner(tmp_path):
    with pytest.raises(deck.DeckError, match="no corner nocorner"):
        deck.run(DECK, "nocorner", [IDEAL], tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(deck.DeckError, match="not found"):
        deck.run(DECK, "tt", [INPUTS / "absent.spice"], tmp_path)


def test_deck_without_title(tmp_path):
    empty = tmp_path / "div2.sp"
    empty.write_text("\n.end\n")
    with pytest.raises(deck.DeckError, match="no title"):
        deck.run(empty, "tt", [IDEAL], tmp_path / "run")


def test_command_line(tmp_path):
    netlists = toggle(tmp_path, 1234.5679)
    command = [sys.executable, str(ROOT / "benches" / "deck.py"), str(DECK), "--corner", "tt",
               "--folder", str(tmp_path / "run")]
    for netlist in netlists:
        command += ["--netlist", str(netlist)]
    done = subprocess.run(command, text=True, capture_output=True)
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"fmax_mhz = 123\d\.\d+\n", done.stdout)

    command[command.index(str(netlists[0]))] = str(INPUTS / "stuck.spice")
    done = subprocess.run(command, text=True, capture_output=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("deck: FAIL div2 at tt")

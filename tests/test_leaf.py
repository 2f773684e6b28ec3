# ============================================================================
# test_leaf.py        clock leaf deck, its reader and its judge
# ============================================================================

import re
import subprocess

import pytest

from pecan import leaf, liberty_reader, ngspice, sizing
from conftest import CASES, ROOT, pdk_root

DECK      = ROOT / "benches" / "sizing" / "clock_leaf.sp"
LIBERTY   = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
LIMITS    = ROOT / "signoff" / "pecan.limits.toml"
SWAP      = CASES / "leaf" / "swap_slews.patch"
CELLS     = ("pecan_hv_buf_4", "pecan_hv_buf_8", "pecan_hv_dffr_1")
REGISTERS = 8
WIRE      = 30e-15          # F
RAMP      = 150e-12         # s, input from 20 % to 80 %

# The deck and the second simulation hold the same schematic at the same
# corner, so their delays may lie closer than the slew's 5 %. At 5 % the
# buffer's two delays, about 10 % apart, would be too close for a swap to show.
TOLERANCE = {"slew": 0.05, "delay": 0.02}      # relative

LINE_4 = ("@@ driver=pecan_hv_buf_4 slew_rise=151.408 slew_fall=116.657 "
          "delay_rise=265.241 delay_fall=291.973")
LINE_8 = ("@@ driver=pecan_hv_buf_8 slew_rise=88.9967 slew_fall=78.9464 "
          "delay_rise=215.335 delay_fall=250.351")
TEXT   = f"{LINE_4}\n{LINE_8}\n@@ end\n"


class Mismatch(AssertionError):
    pass


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return sizing.run(DECK, tmp_path_factory.mktemp("leaf"), pdk_root())


@pytest.fixture(scope="module")
def leaves(output):
    return leaf.parse(output, source=str(DECK))


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """pecan_hv_buf_4 into eight register instances, each with its share of wire."""
    folder = tmp_path_factory.mktemp("second")
    tt = ngspice.corners(LIMITS)["tt"]
    vdd = tt.vdd
    full = RAMP / 0.6
    low, half, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    lines = ["* clock leaf of pecan_hv_buf_4, second simulation",
             *tt.model_lines(pdk_root()),
             ngspice.OPTIONS,
             *[f".include {ROOT / 'spice' / f'{name}.spice'}" for name in CELLS],
             f"vdd vdd 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {2e-9 - full / 2:.6g} 0 {2e-9 + full / 2:.6g} {vdd:g} "
             f"{6e-9 - full / 2:.6g} {vdd:g} {6e-9 + full / 2:.6g} 0)",
             "xbuf in clk vdd 0 pecan_hv_buf_4"]
    for k in range(REGISTERS):
        lines += [f"xreg{k} clk 0 vdd q{k} vdd 0 pecan_hv_dffr_1",
                  f"cwire{k} clk 0 {WIRE / REGISTERS:.6g}"]
    lines += [".tran 1p 7n 0 2p",
              f".meas tran slew_rise trig v(clk) val={low:g} rise=1 "
              f"targ v(clk) val={high:g} rise=1",
              f".meas tran slew_fall trig v(clk) val={high:g} fall=1 "
              f"targ v(clk) val={low:g} fall=1",
              f".meas tran delay_rise trig v(in) val={half:g} rise=1 "
              f"targ v(clk) val={half:g} rise=1",
              f".meas tran delay_fall trig v(in) val={half:g} fall=1 "
              f"targ v(clk) val={half:g} fall=1",
              ".end"]
    (folder / ".spiceinit").write_text(ngspice.spiceinit(pdk_root()))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # Every figure once, in ps
    found = re.findall(r"^((?:slew|delay)_(?:rise|fall))\s*=\s*([-+0-9.eE]+)",
                       run.stdout, re.M)
    assert sorted(name for name, _ in found) == sorted(leaf.FIGURES), run.stdout
    return {name: float(value) * 1e12 for name, value in found}


def compare(found, second):
    """A leaf's figures against the second simulation's."""
    missing = [name for name in leaf.FIGURES if name not in second]
    if missing:
        raise Mismatch(f"second simulation gives no {', '.join(missing)}")

    misses = []
    for kind, tolerance in TOLERANCE.items():
        rise, fall = second[f"{kind}_rise"], second[f"{kind}_fall"]

        # A swap shows only if the edges lie further apart than twice the tolerance
        if abs(rise - fall) <= tolerance * (rise + fall):
            raise Mismatch(f"{kind} edges of {rise:.1f} and {fall:.1f} ps lie too close "
                           "for a swap to show")
        for name, expected in ((f"{kind}_rise", rise), (f"{kind}_fall", fall)):
            value = getattr(found, name)
            if abs(value - expected) > tolerance * expected:
                misses.append(f"{name} {value:.1f} ps against {expected:.1f} ps")
    if misses:
        raise Mismatch(f"{found.driver}: {', '.join(misses)}")


def figures(driver="pecan_hv_buf_4", slew_rise=140.0, slew_fall=120.0,
            delay_rise=260.0, delay_fall=290.0):
    return leaf.Leaf(driver, slew_rise, slew_fall, delay_rise, delay_fall)


def deck_lines():
    return [line.strip() for line in DECK.read_text().splitlines()]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_includes_the_committed_netlists():
    included = [line.split()[1] for line in deck_lines()
                if line.startswith(".include") and line.endswith(".spice")]
    assert sorted((DECK.parent / path).resolve() for path in included) == \
        sorted(ROOT / "spice" / f"{name}.spice" for name in CELLS)
    assert not [line for line in deck_lines() if "sg13_hv_" in line]


def test_deck_models_are_the_tt_corner():
    tt = ngspice.corners(LIMITS)["tt"]
    expected = [re.sub(r" /\S+/", " ", line) for line in tt.model_lines("/kit")]
    written = [line for line in deck_lines()
               if line.startswith((".lib", ".temp", ".param vdd"))
               or line.startswith(".include sg13g2_")]
    assert written == expected


def test_deck_thresholds_are_those_of_the_typical_liberty():
    library = liberty_reader.read(LIBERTY)
    for edge in ("rise", "fall"):
        assert library.number(f"slew_lower_threshold_pct_{edge}") == 20
        assert library.number(f"slew_upper_threshold_pct_{edge}") == 80
        assert library.number(f"input_threshold_pct_{edge}") == 50
        assert library.number(f"output_threshold_pct_{edge}") == 50
    assert library.number("slew_derate_from_library") == 1
    levels = dict(re.findall(r"^let (low|half|high)\s+= (\S+) \* supply$",
                             DECK.read_text(), re.M))
    assert levels == {"low": "0.2", "half": "0.5", "high": "0.8"}


def test_deck_gives_every_driver(leaves):
    assert [found.driver for found in leaves] == list(leaf.DRIVERS)


def test_deck_matches_a_second_simulation(leaves, second):
    buffer = leaves[0]
    assert buffer.driver == "pecan_hv_buf_4"
    compare(buffer, second)
    expected = max(second["slew_rise"], second["slew_fall"])
    assert abs(buffer.worst - expected) <= TOLERANCE["slew"] * expected


def test_swap_patch_says_it_is_a_test_bug():
    first = SWAP.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_deck_with_swapped_slews_refused(second, tmp_path):
    copy = tmp_path / "copy"
    (copy / DECK.parent.relative_to(ROOT)).mkdir(parents=True)
    (copy / "spice").symlink_to(ROOT / "spice")
    deck = copy / DECK.relative_to(ROOT)
    deck.write_text(DECK.read_text())
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(SWAP)], cwd=copy, check=True)
    assert deck.read_text().lower().startswith("* deliberate test bug")

    found = leaf.parse(sizing.run(deck, tmp_path / "run", pdk_root()), source=str(deck))
    with pytest.raises(Mismatch, match=r"slew_rise \S+ ps against \S+ ps, "
                                       r"slew_fall \S+ ps against \S+ ps$"):
        compare(found[0], second)


# ----------------------------------------------------------------------------
# Comparison with the second simulation
# ----------------------------------------------------------------------------

SECOND = {"slew_rise": 140.0, "slew_fall": 120.0, "delay_rise": 260.0, "delay_fall": 290.0}


@pytest.mark.parametrize("changes, message", [
    ({"slew_rise": 146.9}, None),
    ({"slew_rise": 147.1}, "slew_rise 147.1 ps against 140.0 ps"),
    ({"slew_rise": 133.1}, None),
    ({"slew_rise": 132.9}, "slew_rise 132.9 ps against 140.0 ps"),
    ({"slew_fall": 125.9}, None),
    ({"slew_fall": 126.1}, "slew_fall 126.1 ps against 120.0 ps"),
    ({"delay_rise": 265.1}, None),
    ({"delay_rise": 265.3}, "delay_rise 265.3 ps against 260.0 ps"),
    ({"delay_fall": 284.3}, None),
    ({"delay_fall": 284.1}, "delay_fall 284.1 ps against 290.0 ps"),
])
def test_comparison_just_past_its_tolerance(changes, message):
    found = figures(**changes)
    if message is None:
        compare(found, SECOND)
    else:
        with pytest.raises(Mismatch, match=message):
            compare(found, SECOND)


@pytest.mark.parametrize("changes, names", [
    ({"slew_rise": 120.0, "slew_fall": 140.0}, "slew_rise .* slew_fall"),
    ({"delay_rise": 290.0, "delay_fall": 260.0}, "delay_rise .* delay_fall"),
])
def test_comparison_refuses_swapped_edges(changes, names):
    with pytest.raises(Mismatch, match=names):
        compare(figures(**changes), SECOND)


def test_comparison_refuses_a_factor_of_two():
    with pytest.raises(Mismatch, match="slew_rise 280.0 ps against 140.0 ps"):
        compare(figures(slew_rise=280.0), SECOND)


@pytest.mark.parametrize("rise, fall, apart", [
    (140.0, 126.6, True),
    (140.0, 126.7, False),
    (126.6, 140.0, True),
    (126.7, 140.0, False),
])
def test_comparison_needs_slew_edges_apart(rise, fall, apart):
    """The edges must lie 0.05 of their sum apart, about 13.3 ps here."""
    second = dict(SECOND, slew_rise=rise, slew_fall=fall)
    found = figures(slew_rise=rise, slew_fall=fall)
    if apart:
        compare(found, second)
    else:
        with pytest.raises(Mismatch, match="slew edges .* too close for a swap to show"):
            compare(found, second)


def test_comparison_without_a_second_figure_fails():
    second = {name: value for name, value in SECOND.items() if name != "slew_fall"}
    with pytest.raises(Mismatch, match="second simulation gives no slew_fall"):
        compare(figures(), second)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_plain_output_reads():
    found = leaf.parse(TEXT)
    assert [entry.driver for entry in found] == list(leaf.DRIVERS)
    assert found[0].slew_rise == pytest.approx(151.408)
    assert found[1].delay_fall == pytest.approx(250.351)


def test_drivers_read_in_order_of_drive():
    found = leaf.parse(f"{LINE_8}\n{LINE_4}\n@@ end\n")
    assert [entry.driver for entry in found] == list(leaf.DRIVERS)


@pytest.mark.parametrize("line, message", [
    (LINE_4.replace("slew_fall=116.657", "slew_fall 116.657"), "garbled field"),
    (LINE_4.replace("slew_fall=116.657", "slew=116.657"), "garbled field"),
    (LINE_4.replace("slew_fall=116.657", "slew_fall=116.6.57"), "not a number"),
    (LINE_4.replace("slew_fall=116.657", "slew_fall=$&slew_fall"), "not a number"),
    (LINE_4.replace("slew_fall=116.657", "slew_fall=-116.657"), "slew_fall is -116.657"),
    (LINE_4.replace("slew_fall=116.657", "slew_fall=0"), "slew_fall is 0"),
    (LINE_4.replace("slew_fall=116.657", "slew_fall=inf"), "not a number"),
    (LINE_4.replace(" slew_fall=116.657", ""), "no slew_fall"),
    (LINE_4.replace("driver=pecan_hv_buf_4 ", ""), "no driver"),
    (LINE_4 + " slew_fall=116.657", "slew_fall given twice"),
    (LINE_4.replace("pecan_hv_buf_4", "pecan_hv_buf_2"), "driver 'pecan_hv_buf_2' is not"),
])
def test_garbled_line_refused(line, message):
    with pytest.raises(leaf.LeafError, match=message):
        leaf.parse(f"{line}\n{LINE_8}\n@@ end\n")


@pytest.mark.parametrize("text, message", [
    ("", "stops before"),
    (f"{LINE_4}\n{LINE_8}\n", "stops before"),
    (f"{LINE_4}\n@@ end\n", "no line for pecan_hv_buf_8"),
    (f"{LINE_8}\n@@ end\n", "no line for pecan_hv_buf_4"),
    ("@@ end\n", "no line for pecan_hv_buf_4, pecan_hv_buf_8"),
    (f"{LINE_4}\n{LINE_4}\n{LINE_8}\n@@ end\n", "driver pecan_hv_buf_4 twice"),
    (f"{LINE_4}\n@@ end\n{LINE_8}\n", "after the end line"),
    (f"{TEXT}@@ end\n", "second end line"),
    (f"{LINE_4}\nError: measure  sr  :  no such vector\n{LINE_8}\n@@ end\n", "ngspice says"),
    (f"{LINE_4}\nmeas tran sf failed!\n{LINE_8}\n@@ end\n", "ngspice says"),
    (f"doAnalyses: TRAN:  Timestep too small\n{TEXT}", "ngspice says"),
])
def test_incomplete_output_refused(text, message):
    with pytest.raises(leaf.LeafError, match=message):
        leaf.parse(text)


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, worst, edge", [
    (140.0, 120.0, 140.0, "rise"),
    (120.0, 140.0, 140.0, "fall"),
])
def test_worst_of_rise_and_fall(rise, fall, worst, edge):
    found = figures(slew_rise=rise, slew_fall=fall)
    assert (found.worst, found.worst_edge) == (worst, edge)
    assert found.margin() == pytest.approx(leaf.BOUND_PS - worst)


@pytest.mark.parametrize("rise, fall, meets", [
    (149.9, 100.0, True),
    (150.0, 100.0, True),
    (150.1, 100.0, False),
    (100.0, 149.9, True),
    (100.0, 150.0, True),
    (100.0, 150.1, False),
])
def test_bound_just_past_either_edge(rise, fall, meets):
    small = figures(slew_rise=rise, slew_fall=fall)
    large = figures("pecan_hv_buf_8", slew_rise=90.0, slew_fall=80.0)
    pick = leaf.judge([small, large])
    assert pick is (small if meets else large)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_drive_named_when_both_meet(order):
    both = [figures(slew_rise=140.0), figures("pecan_hv_buf_8", slew_rise=90.0)]
    pick = leaf.judge([both[k] for k in order])
    assert pick.driver == "pecan_hv_buf_4"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_drive_named_when_only_it_meets(order):
    both = [figures(slew_rise=151.4), figures("pecan_hv_buf_8", slew_rise=90.0)]
    pick = leaf.judge([both[k] for k in order])
    assert pick.driver == "pecan_hv_buf_8"


def test_no_driver_meets_the_bound():
    both = [figures(slew_rise=160.0), figures("pecan_hv_buf_8", slew_fall=150.1)]
    with pytest.raises(leaf.LeafError, match=r"no driver meets the 150 ps clock slew bound: "
                                             r"pecan_hv_buf_4 160.0 ps, pecan_hv_buf_8 150.1 ps"):
        leaf.judge(both)


@pytest.mark.parametrize("leaves, message", [
    ([], "no driver to judge"),
    ([figures("pecan_hv_buf_2")], "pecan_hv_buf_2 is not one of"),
])
def test_judge_refuses_what_it_cannot_rank(leaves, message):
    with pytest.raises(leaf.LeafError, match=message):
        leaf.judge(leaves)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def canned(text):
    def run(deck, folder, pdk_root):
        folder.mkdir(parents=True, exist_ok=True)
        return text
    return run


def test_command_names_the_leaf_buffer(monkeypatch, tmp_path, capsys):
    text = TEXT.replace("slew_rise=151.408", "slew_rise=149.9")
    monkeypatch.setattr(sizing, "run", canned(text))
    assert leaf.main([str(DECK), "--pdk-root", "/kit", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^pecan_hv_buf_4 +149\.9 +116\.7 +149\.9 +rise +0\.1 +265\.2 +292\.0 +leaf$",
                     printed, re.M)
    assert printed.splitlines()[-1] == ("leaf buffer: pecan_hv_buf_4, worst slew 149.9 ps, "
                                        "margin 0.1 ps to 150 ps")
    assert (tmp_path / leaf.REPORT).read_text() == printed


def test_command_fails_when_no_driver_meets(monkeypatch, tmp_path, capsys):
    text = TEXT.replace("slew_rise=88.9967", "slew_rise=150.1")
    monkeypatch.setattr(sizing, "run", canned(text))
    assert leaf.main([str(DECK), "--pdk-root", "/kit", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert not re.search(r"^leaf buffer:|  leaf$", printed.out, re.M)
    assert printed.out.splitlines()[-1].startswith("no leaf buffer: no driver meets")
    assert "no driver meets 150 ps" in printed.err


def test_command_fails_on_garbled_output(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "run", canned(f"{LINE_4}\n@@ end\n"))
    assert leaf.main([str(DECK), "--pdk-root", "/kit", "--out", str(tmp_path)]) == 1
    assert "no line for pecan_hv_buf_8" in capsys.readouterr().err
    assert not (tmp_path / leaf.REPORT).exists()


def test_command_fails_without_its_deck(tmp_path, capsys):
    deck = tmp_path / "none.sp"
    assert leaf.main([str(deck), "--pdk-root", str(pdk_root()), "--out", str(tmp_path)]) == 1
    assert "sizing deck missing" in capsys.readouterr().err


def test_command_fails_without_the_kit(tmp_path, capsys):
    assert leaf.main([str(DECK), "--pdk-root", str(tmp_path / "nokit"),
                      "--out", str(tmp_path)]) == 1
    assert re.search(r"kit .* missing", capsys.readouterr().err)

# ============================================================================
# test_sizing.py        buffer sizing deck and its reader
# ============================================================================

import re
import shutil
import subprocess

import pytest

from pecan import cell, liberty_reader, ngspice, sizing
from conftest import CASES, ROOT, pdk_root

DECK      = ROOT / "benches" / "sizing" / "pecan_hv_buf_1.sp"
SCHEMATIC = ROOT / "spice" / "pecan_hv_buf_1.spice"
SWAP      = CASES / "sizing" / "swap_16.patch"
LOADS     = (4, 16)
TOLERANCE = 0.02          # relative, deck against the second simulation

LINE = ("@@ wp=2 wn=1.08 rise_4=241.906 fall_4=256.563 mean_4=249.235 rise_16=504.023 "
        "fall_16=411.379 mean_16=457.701 cin=3.47497")


class Mismatch(AssertionError):
    pass


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return sizing.run(DECK, tmp_path_factory.mktemp("sizing"), pdk_root())


@pytest.fixture(scope="module")
def candidates(output):
    return sizing.parse(output, source=str(DECK))


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """Schematic netlist of the build, every load drawn out one by one."""
    folder = tmp_path_factory.mktemp("second")
    ss = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["ss"]
    full = 0.1e-9 / 0.6
    vdd = ss.vdd
    half = vdd / 2
    lines = ["* buffer into 4 and 16 loads, second simulation",
             *ss.model_lines(pdk_root()),
             f".include {SCHEMATIC}",
             "vdd vdd 0 {vdd}",
             f"va a 0 pwl(0 0 {2e-9 - full / 2:.6g} 0 {2e-9 + full / 2:.6g} {vdd:g} "
             f"{6e-9 - full / 2:.6g} {vdd:g} {6e-9 + full / 2:.6g} 0)"]
    for loads in LOADS:
        lines.append(f"xdut{loads} a x{loads} vdd 0 pecan_hv_buf_1")
        lines += [f"xload{loads}_{k} x{loads} y{loads}_{k} vdd 0 pecan_hv_buf_1"
                  for k in range(loads)]
    lines.append(".tran 1p 10n 0 2p")
    for loads in LOADS:
        lines += [f".meas tran rise_{loads} trig v(a) val={half:g} rise=1 "
                  f"targ v(x{loads}) val={half:g} rise=1",
                  f".meas tran fall_{loads} trig v(a) val={half:g} fall=1 "
                  f"targ v(x{loads}) val={half:g} fall=1"]
    lines.append(".end")
    (folder / ".spiceinit").write_text(ngspice.spiceinit(pdk_root()))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # Every edge once, in ps
    names = [f"{edge}_{loads}" for loads in LOADS for edge in ("rise", "fall")]
    found = re.findall(r"^(rise_\d+|fall_\d+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    assert sorted(name for name, _ in found) == sorted(names), run.stdout
    return {name: float(value) * 1e12 for name, value in found}


def buffer():
    return cell.load(ROOT / "cells", "pecan_hv_buf_1")


def compare(pick, second, loads):
    """A candidate's delays into some loads against the second simulation's."""
    edges = [f"rise_{loads}", f"fall_{loads}"]
    missing = [name for name in edges if name not in second]
    if missing:
        raise Mismatch(f"second simulation gives no {', '.join(missing)}")
    rise, fall = (second[name] for name in edges)

    # A swap shows only if the edges lie further apart than twice the tolerance
    if abs(rise - fall) <= 2 * TOLERANCE * (rise + fall) / 2:
        raise Mismatch(f"{loads} loads: edges of {rise:.1f} and {fall:.1f} ps lie too close "
                       "for a swap to show")

    misses = []
    for name, expected in (("rise", rise), ("fall", fall), ("mean", (rise + fall) / 2)):
        value = getattr(pick, f"{name}_{loads}")
        if abs(value - expected) > TOLERANCE * expected:
            misses.append(f"{name}_{loads} {value:.1f} ps against {expected:.1f} ps")
    if misses:
        raise Mismatch(f"{pick.wp:.2f}/{pick.wn:.2f} um: {', '.join(misses)}")


def figures(rise_4=240.0, fall_4=260.0, rise_16=500.0, fall_16=400.0):
    return sizing.Candidate(2.0, 1.08, rise_4, fall_4, (rise_4 + fall_4) / 2,
                            rise_16, fall_16, (rise_16 + fall_16) / 2, 3.5)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_compares_output_stages_within_the_bands(candidates, row):
    pmos_band = row.pmos_top - row.pmos_bottom
    nmos_band = row.nmos_top - row.nmos_bottom
    assert len(candidates) == 3
    assert all(found.wp <= pmos_band + 1e-9 and found.wn <= nmos_band + 1e-9
               for found in candidates)
    assert sorted(found.wp for found in candidates) == [1.00, 1.50, 2.00]


def test_cell_is_a_candidate(candidates):
    pick = sizing.chosen(candidates, sizing.output_stage(buffer()))
    assert pick.widths() == (2.00, 1.08)


@pytest.mark.parametrize("loads", LOADS)
def test_delays_match_a_second_simulation(candidates, second, loads):
    pick = sizing.chosen(candidates, sizing.output_stage(buffer()))
    compare(pick, second, loads)


def test_swap_patch_says_it_is_a_test_bug():
    first = SWAP.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_deck_with_swapped_sixteen_load_edges_refused(second, tmp_path):
    copy = tmp_path / "copy"
    (copy / DECK.parent.relative_to(ROOT)).mkdir(parents=True)
    deck = copy / DECK.relative_to(ROOT)
    shutil.copy(DECK, deck)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(SWAP)], cwd=copy, check=True)
    assert deck.read_text().lower().startswith("* deliberate test bug")

    found = sizing.parse(sizing.run(deck, tmp_path / "run", pdk_root()), source=str(deck))
    pick = sizing.chosen(found, sizing.output_stage(buffer()))
    compare(pick, second, 4)
    with pytest.raises(Mismatch, match=r"rise_16 \S+ ps against \S+ ps, "
                                       r"fall_16 \S+ ps against \S+ ps"):
        compare(pick, second, 16)


def test_input_capacitance_matches_the_slow_liberty(candidates):
    """Schematic deck against the characterised extracted cell, both at ss."""
    pick = sizing.chosen(candidates, sizing.output_stage(buffer()))
    library = liberty_reader.read(ROOT / "lib" / "pecan_hv_ss_3p00V_125C.lib")
    pin = library.one("cell", "pecan_hv_buf_1").one("pin", "A")
    characterised = pin.number("capacitance") * 1e3
    assert pick.cin == pytest.approx(characterised, rel=0.2)


# ----------------------------------------------------------------------------
# Comparison with the second simulation
# ----------------------------------------------------------------------------

SECOND = {"rise_4": 240.0, "fall_4": 260.0, "rise_16": 500.0, "fall_16": 400.0}


@pytest.mark.parametrize("changes, message", [
    ({"rise_16": 509.9}, None),
    ({"rise_16": 510.1}, "rise_16 510.1 ps against 500.0 ps"),
    ({"rise_16": 490.1}, None),
    ({"rise_16": 489.9}, "rise_16 489.9 ps against 500.0 ps"),
    ({"fall_16": 407.9}, None),
    ({"fall_16": 408.1}, "fall_16 408.1 ps against 400.0 ps"),
    ({"fall_16": 392.1}, None),
    ({"fall_16": 391.9}, "fall_16 391.9 ps against 400.0 ps"),
])
def test_comparison_just_past_its_tolerance(changes, message):
    pick = figures(**changes)
    if message is None:
        compare(pick, SECOND, 16)
    else:
        with pytest.raises(Mismatch, match=message):
            compare(pick, SECOND, 16)


@pytest.mark.parametrize("loads, changes", [
    (4,  {"rise_4": 260.0, "fall_4": 240.0}),
    (16, {"rise_16": 400.0, "fall_16": 500.0}),
])
def test_comparison_refuses_swapped_edges(loads, changes):
    with pytest.raises(Mismatch, match=f"rise_{loads} .* fall_{loads}"):
        compare(figures(**changes), SECOND, loads)


@pytest.mark.parametrize("rise, fall, apart", [
    (500.0, 479.0, True),
    (500.0, 481.0, False),
    (479.0, 500.0, True),
    (481.0, 500.0, False),
])
def test_comparison_needs_edges_apart(rise, fall, apart):
    """The edges must lie 0.04 of their mean apart, about 19.6 ps here."""
    second = dict(SECOND, rise_16=rise, fall_16=fall)
    pick = figures(rise_16=rise, fall_16=fall)
    if apart:
        compare(pick, second, 16)
    else:
        with pytest.raises(Mismatch, match="too close for a swap to show"):
            compare(pick, second, 16)


def test_comparison_without_a_second_edge_fails():
    second = {name: value for name, value in SECOND.items() if name != "fall_16"}
    with pytest.raises(Mismatch, match="second simulation gives no fall_16"):
        compare(figures(), second, 16)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_plain_line_reads():
    found = sizing.parse(f"{LINE}\n@@ end\n")
    assert found[0].widths() == (2.0, 1.08)
    assert found[0].rise_16 == pytest.approx(504.023)


@pytest.mark.parametrize("line, message", [
    (LINE.replace("cin=3.47497", ""), "no cin"),
    (LINE.replace("cin=3.47497", "cin=3.4.7"), "not a number"),
    (LINE.replace("cin=3.47497", "cin=$&cin"), "not a number"),
    (LINE.replace("cin=3.47497", "cin=-3.47"), "cin is -3.47"),
    (LINE.replace("cin=3.47497", "cin=3.47497 cin=3.47497"), "given twice"),
    (LINE.replace("cin=3.47497", "cap=3.47497"), "garbled field"),
    (LINE.replace("rise_4=241.906", "rise_4 241.906"), "garbled field"),
])
def test_garbled_line_refused(line, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(f"{line}\n@@ end\n")


@pytest.mark.parametrize("text, message", [
    ("", "stops before"),
    (f"{LINE}\n", "stops before"),
    ("@@ end\n", "no candidate"),
    (f"{LINE}\n{LINE}\n@@ end\n", "twice"),
    (f"@@ end\n{LINE}\n", "after the end line"),
    (f"{LINE}\nError: measure  r4  :  no such vector\n@@ end\n", "ngspice says"),
    (f"{LINE}\nmeas tran r16 failed!\n@@ end\n", "ngspice says"),
])
def test_incomplete_output_refused(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(text)


@pytest.mark.parametrize("mean, passes", [("249.2590", True), ("249.2600", False),
                                          ("249.2100", True), ("249.2090", False)])
def test_mean_just_past_its_tolerance(mean, passes):
    """The edges' mean is 249.2345; the tolerance is 1e-4 of it, 0.0249."""
    text = LINE.replace("mean_4=249.235", f"mean_4={mean}") + "\n@@ end\n"
    if passes:
        sizing.parse(text)
    else:
        with pytest.raises(sizing.SizingError, match="not the mean"):
            sizing.parse(text)


def test_output_stage_not_among_candidates_refused():
    found = sizing.parse(f"{LINE}\n@@ end\n")
    with pytest.raises(sizing.SizingError, match="1.50/0.81 um is no candidate"):
        sizing.chosen(found, (1.50, 0.81))


def test_missing_deck_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="sizing deck missing"):
        sizing.run(tmp_path / "none.sp", tmp_path, pdk_root())


def test_missing_kit_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="kit .* missing"):
        sizing.run(DECK, tmp_path / "run", tmp_path / "nokit")


def test_deck_that_ngspice_cannot_read_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\n.lib cornerMOShv.lib mos_nokit\n.tran 1p 1n\n.end\n")
    with pytest.raises(sizing.SizingError, match="broken.sp: ngspice ended with code 1"):
        sizing.parse(sizing.run(deck, tmp_path / "run", pdk_root()))

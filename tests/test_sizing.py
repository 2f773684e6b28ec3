# ============================================================================
# test_sizing.py        sizing decks, their reader and stage rule
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pecan import cell, liberty_reader, ngspice, sizing
from conftest import CASES, ROOT, pdk_root

DECKS      = ROOT / "benches" / "sizing"
DECK       = DECKS / "pecan_hv_buf_1.sp"
NOR2_DECK  = DECKS / "pecan_hv_nor2_1.sp"
SCHEMATIC  = ROOT / "spice" / "pecan_hv_buf_1.spice"
NOR2_SPICE = ROOT / "spice" / "pecan_hv_nor2_1.spice"
SWAP       = CASES / "sizing" / "swap_16.patch"
NOR2_SWAP  = CASES / "sizing" / "nor2_swap_16.patch"
LOADS      = (4, 16)
TOLERANCE  = 0.02          # relative, deck against the second simulation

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
    return simulate(tmp_path_factory.mktemp("second"), SCHEMATIC,
                    dut="a x{loads} vdd 0 pecan_hv_buf_1",
                    load="x{loads} y{loads}_{k} vdd 0 pecan_hv_buf_1",
                    output="x", inverting=False)


@pytest.fixture(scope="module")
def nor2_output(tmp_path_factory):
    return sizing.run(NOR2_DECK, tmp_path_factory.mktemp("nor2"), pdk_root())


@pytest.fixture(scope="module")
def nor2_candidates(nor2_output):
    return sizing.parse(nor2_output, source=str(NOR2_DECK))


@pytest.fixture(scope="module")
def nor2_second(tmp_path_factory):
    """A switching with B low, into the A inputs of loads with B low."""
    return simulate(tmp_path_factory.mktemp("nor2_second"), NOR2_SPICE,
                    dut="a 0 y{loads} vdd 0 pecan_hv_nor2_1",
                    load="y{loads} 0 z{loads}_{k} vdd 0 pecan_hv_nor2_1",
                    output="y", inverting=True, stop=12e-9)


def simulate(folder, schematic, dut, load, output, inverting, stop=10e-9):
    """Rise and fall of the output into 4 and 16 loads at ss, in ps."""
    ss = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["ss"]
    full = 0.1e-9 / 0.6
    vdd = ss.vdd
    half = vdd / 2
    lines = ["* cell into 4 and 16 loads, second simulation",
             *ss.model_lines(pdk_root()),
             f".include {schematic}",
             "vdd vdd 0 {vdd}",
             f"va a 0 pwl(0 0 {2e-9 - full / 2:.6g} 0 {2e-9 + full / 2:.6g} {vdd:g} "
             f"{6e-9 - full / 2:.6g} {vdd:g} {6e-9 + full / 2:.6g} 0)"]
    for loads in LOADS:
        lines.append(f"xdut{loads} {dut.format(loads=loads)}")
        lines += [f"xload{loads}_{k} {load.format(loads=loads, k=k)}" for k in range(loads)]
    lines.append(f".tran 1p {stop:.6g} 0 2p")

    # An inverting cell's output rises on the falling input
    into = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
    for loads in LOADS:
        lines += [f".meas tran {edge}_{loads} trig v(a) val={half:g} {into[edge]}=1 "
                  f"targ v({output}{loads}) val={half:g} {edge}=1"
                  for edge in ("rise", "fall")]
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


def nor2():
    return cell.load(ROOT / "cells", "pecan_hv_nor2_1")


def patched_run(deck, patch, folder):
    """Candidates of a copy of the deck with a test bug applied."""
    copy = folder / "copy"
    (copy / deck.parent.relative_to(ROOT)).mkdir(parents=True)
    target = copy / deck.relative_to(ROOT)
    shutil.copy(deck, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    assert target.read_text().lower().startswith("* deliberate test bug")
    return sizing.parse(sizing.run(target, folder / "run", pdk_root()), source=str(target))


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
    pick = sizing.chosen(candidates, sizing.stage(buffer(), "output"))
    assert pick.widths() == (2.00, 1.08)


@pytest.mark.parametrize("loads", LOADS)
def test_delays_match_a_second_simulation(candidates, second, loads):
    pick = sizing.chosen(candidates, sizing.stage(buffer(), "output"))
    compare(pick, second, loads)


@pytest.mark.parametrize("patch", [SWAP, NOR2_SWAP])
def test_swap_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_deck_with_swapped_sixteen_load_edges_refused(second, tmp_path):
    found = patched_run(DECK, SWAP, tmp_path)
    pick = sizing.chosen(found, sizing.stage(buffer(), "output"))
    compare(pick, second, 4)
    with pytest.raises(Mismatch, match=r"rise_16 \S+ ps against \S+ ps, "
                                       r"fall_16 \S+ ps against \S+ ps"):
        compare(pick, second, 16)


def test_input_capacitance_matches_the_slow_liberty(candidates):
    """Schematic deck against the characterised extracted cell, both at ss."""
    pick = sizing.chosen(candidates, sizing.stage(buffer(), "output"))
    library = liberty_reader.read(ROOT / "lib" / "pecan_hv_ss_3p00V_125C.lib")
    pin = library.one("cell", "pecan_hv_buf_1").one("pin", "A")
    characterised = pin.number("capacitance") * 1e3
    assert pick.cin == pytest.approx(characterised, rel=0.2)


# ----------------------------------------------------------------------------
# NOR2 deck
# ----------------------------------------------------------------------------

def test_nor2_deck_compares_pull_up_stacks_within_the_band(nor2_candidates, row):
    pmos_band = row.pmos_top - row.pmos_bottom
    assert sizing.inputs(nor2_candidates) == ["A", "B"]
    for pin in ("A", "B"):
        group = [found for found in nor2_candidates if found.input == pin]
        assert sorted(found.wp for found in group) == [1.00, 1.50, 2.00]
        assert all(found.wp <= pmos_band + 1e-9 and found.wn == 1.08 for found in group)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_nor2_cell_is_a_candidate(nor2_candidates, pin):
    pick = sizing.chosen(nor2_candidates, sizing.stage(nor2(), "pull-up"), pin)
    assert (pick.input, pick.wp, pick.fp) == (pin, 2.00, 1)


def test_nor2_input_a_is_the_slower(nor2_candidates):
    """The deck's comment names A, at the rail, as the worst case."""
    by_width = {(found.input, found.wp): found for found in nor2_candidates}
    for width in (1.00, 1.50, 2.00):
        a, b = by_width[("A", width)], by_width[("B", width)]
        assert a.rise_16 > b.rise_16 and a.fall_16 > b.fall_16


@pytest.mark.parametrize("loads", LOADS)
def test_nor2_delays_match_a_second_simulation(nor2_candidates, nor2_second, loads):
    pick = sizing.chosen(nor2_candidates, sizing.stage(nor2(), "pull-up"), "A")
    compare(pick, nor2_second, loads)


def test_nor2_deck_with_swapped_sixteen_load_edges_refused(nor2_second, tmp_path):
    found = patched_run(NOR2_DECK, NOR2_SWAP, tmp_path)
    pick = sizing.chosen(found, sizing.stage(nor2(), "pull-up"), "A")
    compare(pick, nor2_second, 4)
    with pytest.raises(Mismatch, match=r"rise_16 \S+ ps against \S+ ps, "
                                       r"fall_16 \S+ ps against \S+ ps"):
        compare(pick, nor2_second, 16)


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
    stage = sizing.Stage("output", (1.50, 1), (0.81, 1))
    with pytest.raises(sizing.SizingError, match="output stage of PMOS 1.50 um in 1 finger "
                                                 "and NMOS 0.81 um in 1 finger is no candidate"):
        sizing.chosen(found, stage)


@pytest.mark.parametrize("field, message", [
    ("fp=2 fn=2", None),
    ("fp=0 fn=2", "fp is '0', not a finger count"),
    ("fp=1.5 fn=2", "fp is '1.5', not a finger count"),
    ("fp=2 fn=two", "fn is 'two', not a finger count"),
    ("fp=2 fp=2", "fp given twice"),
    ("input=A", None),
    ("input=2A", "input is '2A', not a pin name"),
    ("input=", "input is '', not a pin name"),
])
def test_fingers_and_input_fields(field, message):
    text = f"{LINE} {field}\n@@ end\n"
    if message is None:
        sizing.parse(text)
    else:
        with pytest.raises(sizing.SizingError, match=message):
            sizing.parse(text)


def test_fingers_default_to_one():
    found = sizing.parse(f"{LINE}\n@@ end\n")[0]
    assert (found.fp, found.fn, found.input) == (1, 1, "")


@pytest.mark.parametrize("text, message", [
    (f"{LINE} input=A\n{LINE}\n@@ end\n", "some candidates name their input"),
    (f"{LINE}\n{LINE} input=A\n@@ end\n", "some candidates name their input"),
    (f"{LINE} input=A\n{LINE} input=B fp=2\n@@ end\n", "inputs A and B have different"),
    (f"{LINE} input=A\n{LINE} input=A\n@@ end\n", "input A, 2.00/1.08 um twice"),
    (f"{LINE} fp=2\n{LINE} fp=2\n@@ end\n", "2.00/1.08 um, 2/1 fingers twice"),
])
def test_inconsistent_candidates_refused(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(text)


def test_same_widths_on_two_inputs_read():
    found = sizing.parse(f"{LINE} input=A\n{LINE} input=B\n@@ end\n")
    assert sizing.inputs(found) == ["A", "B"]
    assert sizing.chosen(found, sizing.Stage("pull-up", (2.0, 1), None), "B").input == "B"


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


# ----------------------------------------------------------------------------
# Stage declaration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, declared", [
    ("pecan_hv_buf_1",  "output"),
    ("pecan_hv_buf_2",  "input"),
    ("pecan_hv_buf_4",  "input"),
    ("pecan_hv_buf_8",  "input"),
    ("pecan_hv_nor2_1", "pull-up"),
])
def test_each_deck_declares_its_stage(name, declared):
    assert sizing.read_declaration(DECKS / f"{name}.sp") == declared


def test_declaration_read():
    assert sizing.declared("* banner\n*@ stage input\n.end\n") == "input"


@pytest.mark.parametrize("text, message", [
    ("* banner\n.end\n", "declares no stage"),
    ("", "declares no stage"),
    ("*@ stage\n", "garbled declaration"),
    ("*@ stage output input\n", "garbled declaration"),
    ("*@stage output\n", "garbled declaration"),
    ("*@ stages output\n", "garbled declaration"),
    ("*@ stage outptu\n", "stage 'outptu' is none of output, input, pull-up"),
    ("*@ stage output\n*@ stage output\n", "<deck>:2: second stage declaration"),
    ("*@ stage output\n*@ stage input\n", "<deck>:2: second stage declaration"),
])
def test_missing_or_garbled_declaration_refused(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.declared(text)


def test_declaration_of_missing_deck_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="sizing deck missing"):
        sizing.read_declaration(tmp_path / "pecan_hv_buf_1.sp")


def test_deck_without_declaration_fails_the_run(tmp_path, capsys):
    deck = tmp_path / "pecan_hv_buf_1.sp"
    deck.write_text("\n".join(line for line in DECK.read_text().splitlines()
                              if not line.startswith("*@")) + "\n")
    assert sizing.main([str(deck), "--root", str(ROOT), "--pdk-root", str(pdk_root()),
                        "--out", str(tmp_path / "out")]) == 1
    assert "declares no stage" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Stage of the cell
# ----------------------------------------------------------------------------

def device(name, kind, gate, drain, source, width, fingers=1):
    bulk = "VDD" if kind == "pmos" else "VSS"
    return cell.Device(name, kind, gate, drain, source, bulk, width, 0.45, fingers)


def nor2_source(pmos_a, pmos_b, nmos_a=1.08, nmos_b=1.08, fingers=(1, 1)):
    """A NOR2 source built in memory, with no module behind it."""
    ports = [cell.Port("A", "input"), cell.Port("B", "input"), cell.Port("Y", "output"),
             cell.Port("VDD", "inout"), cell.Port("VSS", "inout")]
    devices = [device("mp_a", "pmos", "A", "p1", "VDD", pmos_a, fingers[0]),
               device("mp_b", "pmos", "B", "Y", "p1", pmos_b, fingers[1]),
               device("mn_a", "nmos", "A", "Y", "VSS", nmos_a),
               device("mn_b", "nmos", "B", "Y", "VSS", nmos_b)]
    return cell.CellSource("pecan_hv_nor2_test", None, devices, ports, {"Y": "!(A | B)"},
                           Path("pecan_hv_nor2_test"))


@pytest.mark.parametrize("name, declared, expected", [
    ("pecan_hv_buf_1",  "output",  ((2.00, 1), (1.08, 1))),
    ("pecan_hv_buf_1",  "input",   ((1.00, 1), (0.54, 1))),
    ("pecan_hv_buf_2",  "input",   ((1.00, 1), (0.54, 1))),
    ("pecan_hv_buf_2",  "output",  ((4.00, 2), (2.16, 2))),
    ("pecan_hv_buf_4",  "input",   ((2.00, 1), (1.08, 1))),
    ("pecan_hv_buf_8",  "input",   ((4.00, 2), (2.16, 2))),
    ("pecan_hv_buf_8",  "output",  ((16.00, 8), (8.64, 8))),
    ("pecan_hv_nor2_1", "pull-up", ((2.00, 1), None)),
    ("pecan_hv_nor2_1", "output",  ((2.00, 1), (1.08, 1))),
])
def test_stage_of_each_cell(name, declared, expected):
    found = sizing.stage(cell.load(ROOT / "cells", name), declared)
    assert (found.pmos, found.nmos) == expected


BUF_8_LINES = (f"{LINE.replace('wp=2 wn=1.08', 'wp=2 wn=1.08 fp=1 fn=1')}\n"
               f"{LINE.replace('wp=2 wn=1.08', 'wp=4 wn=2.16 fp=2 fn=2')}\n"
               f"{LINE.replace('wp=2 wn=1.08', 'wp=8 wn=4.32 fp=4 fn=4')}\n@@ end\n")


def test_input_stage_that_is_a_candidate_is_chosen():
    found = sizing.parse(BUF_8_LINES)
    pick = sizing.chosen(found, sizing.stage(cell.load(ROOT / "cells", "pecan_hv_buf_8"),
                                             "input"))
    assert (pick.wp, pick.wn, pick.fp, pick.fn) == (4.0, 2.16, 2, 2)


@pytest.mark.parametrize("old, new", [
    ("wp=4 wn=2.16 fp=2 fn=2", "wp=4 wn=2.16 fp=1 fn=1"),
    ("wp=4 wn=2.16 fp=2 fn=2", "wp=3 wn=2.16 fp=2 fn=2"),
    ("wp=4 wn=2.16 fp=2 fn=2", "wp=4 wn=2.16 fp=2 fn=1"),
])
def test_input_stage_that_is_no_candidate_refused(old, new):
    found = sizing.parse(BUF_8_LINES.replace(old, new))
    stage = sizing.stage(cell.load(ROOT / "cells", "pecan_hv_buf_8"), "input")
    with pytest.raises(sizing.SizingError, match="input stage of PMOS 4.00 um in 2 fingers "
                                                 "and NMOS 2.16 um in 2 fingers is no "
                                                 "candidate"):
        sizing.chosen(found, stage)


def test_pull_up_stack_not_among_candidates_refused():
    found = sizing.parse(f"{LINE} input=A\n@@ end\n")
    stage = sizing.stage(nor2_source(1.50, 1.50), "pull-up")
    with pytest.raises(sizing.SizingError, match="pull-up stage of PMOS 1.50 um in 1 finger "
                                                 "is no candidate of the deck with input A"):
        sizing.chosen(found, stage, "A")


@pytest.mark.parametrize("widths, listed", [
    ((2.00, 1.50), "1.50 um in 1 finger and 2.00 um in 1 finger"),
    ((1.50, 2.00), "1.50 um in 1 finger and 2.00 um in 1 finger"),
])
def test_stack_of_unequal_widths_refused(widths, listed):
    with pytest.raises(sizing.SizingError, match=f"pull-up stage has PMOS of {listed}"):
        sizing.stage(nor2_source(*widths), "pull-up")


@pytest.mark.parametrize("fingers", [(1, 2), (2, 1)])
def test_stack_of_unequal_fingers_refused(fingers):
    with pytest.raises(sizing.SizingError, match="pull-up stage has PMOS of 2.00 um in 1 "
                                                 "finger and 2.00 um in 2 fingers"):
        sizing.stage(nor2_source(2.00, 2.00, fingers=fingers), "pull-up")


@pytest.mark.parametrize("widths", [(1.08, 0.54), (0.54, 1.08)])
def test_output_stage_of_unequal_nmos_refused(widths):
    with pytest.raises(sizing.SizingError, match="output stage has NMOS of 0.54 um in 1 "
                                                 "finger and 1.08 um in 1 finger"):
        sizing.stage(nor2_source(2.00, 2.00, *widths), "output")


def test_stage_without_nmos_refused():
    source = nor2_source(2.00, 2.00)
    source.devices = [found for found in source.devices if found.kind == "pmos"]
    with pytest.raises(sizing.SizingError, match="output stage has no NMOS"):
        sizing.stage(source, "output")


def test_unknown_stage_refused():
    with pytest.raises(sizing.SizingError, match="stage 'middle' is none of"):
        sizing.stage(buffer(), "middle")


# ----------------------------------------------------------------------------
# Stage rule
# ----------------------------------------------------------------------------

def timed(wp, mean_16, fp=1, pin=""):
    """A candidate of a given size and mean delay into 16 loads."""
    return sizing.Candidate(wp, round(wp * 0.54, 2), 240.0, 260.0, 250.0,
                            mean_16 - 10, mean_16 + 10, mean_16, 3.5, fp, fp, pin)


@pytest.mark.parametrize("smaller, taken", [(411.9, True), (412.1, False)])
def test_smaller_stage_just_inside_or_past_three_percent(smaller, taken):
    """The best is 400.0 ps, so a smaller stage is taken up to 412.0 ps."""
    group = [timed(1.50, smaller), timed(2.00, 400.0)]
    for order in (group, group[::-1]):
        assert sizing.pick(order).wp == (1.50 if taken else 2.00)


def test_least_delay_taken_in_either_order():
    group = [timed(1.00, 450.0), timed(1.50, 420.0), timed(2.00, 440.0)]
    for order in (group, group[::-1]):
        assert sizing.pick(order).wp == 1.50


def test_smallest_of_the_near_stages_taken():
    group = [timed(1.00, 408.0), timed(1.50, 405.0), timed(2.00, 400.0)]
    for order in (group, group[::-1]):
        assert sizing.pick(order).wp == 1.00


def test_rule_judges_each_input_alone():
    group = [timed(1.50, 400.0, pin="A"), timed(2.00, 460.0, pin="A"),
             timed(1.50, 500.0, pin="B"), timed(2.00, 300.0, pin="B")]
    assert sizing.pick(group, "A").wp == 1.50
    assert sizing.pick(group, "B").wp == 2.00


def test_rule_without_candidates_of_the_input_fails():
    with pytest.raises(sizing.SizingError, match="no candidate with input C switching"):
        sizing.pick([timed(2.00, 400.0, pin="A")], "C")

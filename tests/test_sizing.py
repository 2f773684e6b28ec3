# ============================================================================
# test_sizing.py        buffer sizing deck and its reader
# ============================================================================

import re
import subprocess

import pytest

from pecan import cell, liberty_reader, ngspice, sizing
from conftest import ROOT

PDK_ROOT  = "/opt/pdk"
DECK      = ROOT / "benches" / "sizing" / "pecan_hv_buf_1.sp"
SCHEMATIC = ROOT / "spice" / "pecan_hv_buf_1.spice"

LINE = ("@@ wp=2 wn=1.08 rise_4=241.906 fall_4=256.563 mean_4=249.235 rise_16=504.023 "
        "fall_16=411.379 mean_16=457.701 cin=3.47497")


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    return sizing.run(DECK, tmp_path_factory.mktemp("sizing"), PDK_ROOT)


@pytest.fixture(scope="module")
def candidates(output):
    return sizing.parse(output, source=str(DECK))


def buffer():
    return cell.load(ROOT / "cells", "pecan_hv_buf_1")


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


def test_four_load_delays_match_a_second_simulation(candidates, tmp_path):
    """Schematic netlist of the build, four loads drawn out one by one."""
    pick = sizing.chosen(candidates, sizing.output_stage(buffer()))
    ss = ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["ss"]
    full = 0.1e-9 / 0.6
    vdd = ss.vdd
    lines = ["* buffer into four loads, second simulation",
             *ss.model_lines(PDK_ROOT),
             f".include {SCHEMATIC}",
             "vdd vdd 0 {vdd}",
             f"va a 0 pwl(0 0 {2e-9 - full / 2:.6g} 0 {2e-9 + full / 2:.6g} {vdd:g} "
             f"{6e-9 - full / 2:.6g} {vdd:g} {6e-9 + full / 2:.6g} 0)",
             "xdut a x vdd 0 pecan_hv_buf_1"]
    lines += [f"xload{k} x y{k} vdd 0 pecan_hv_buf_1" for k in range(4)]
    lines += [".tran 1p 10n 0 2p",
              f".meas tran rise trig v(a) val={vdd / 2:g} rise=1 targ v(x) val={vdd / 2:g} rise=1",
              f".meas tran fall trig v(a) val={vdd / 2:g} fall=1 targ v(x) val={vdd / 2:g} fall=1",
              ".end"]
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit(PDK_ROOT))
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(rise|fall)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    rise, fall = float(values["rise"]) * 1e12, float(values["fall"]) * 1e12

    # Edges 6 % apart, so a swap fails the 2 % match as a doubling does
    assert abs(rise - fall) > 0.04 * (rise + fall) / 2
    assert pick.rise_4 == pytest.approx(rise, rel=0.02)
    assert pick.fall_4 == pytest.approx(fall, rel=0.02)
    assert pick.mean_4 == pytest.approx((rise + fall) / 2, rel=0.02)


def test_input_capacitance_matches_the_slow_liberty(candidates):
    """Schematic deck against the characterised extracted cell, both at ss."""
    pick = sizing.chosen(candidates, sizing.output_stage(buffer()))
    library = liberty_reader.read(ROOT / "lib" / "pecan_hv_ss_3p00V_125C.lib")
    pin = library.one("cell", "pecan_hv_buf_1").one("pin", "A")
    characterised = pin.number("capacitance") * 1e3
    assert pick.cin == pytest.approx(characterised, rel=0.2)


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
        sizing.run(tmp_path / "none.sp", tmp_path, PDK_ROOT)


def test_missing_kit_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="kit .* missing"):
        sizing.run(DECK, tmp_path / "run", tmp_path / "nokit")


def test_deck_that_ngspice_cannot_read_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\n.lib cornerMOShv.lib mos_nokit\n.tran 1p 1n\n.end\n")
    with pytest.raises(sizing.SizingError):
        sizing.parse(sizing.run(deck, tmp_path / "run", PDK_ROOT))

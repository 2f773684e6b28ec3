# ============================================================================
# test_stick.py        stick diagram parser
# ============================================================================

import pytest

from pecan import stick
from conftest import ROOT

INVERTER = """
pmos    VDD    [A]    Y
nmos    VSS    [A]    Y
pin     A      5
pin     Y      5
"""


def parse(text, row):
    return stick.parse(text, row, name="case")


# ----------------------------------------------------------------------------
# Accepted diagrams
# ----------------------------------------------------------------------------

def test_inverter(row):
    diagram = stick.read(ROOT / "cells" / "pecan_hv_inv_1.stick", row)
    assert [column.kind for column in diagram.columns] == ["diffusion", "gate", "diffusion"]
    assert diagram.columns[1].pmos == stick.Entry("gate", "A")
    assert [(pin.net, pin.track) for pin in diagram.pins] == [("A", 5), ("Y", 5)]


def test_series_gap_and_break(row):
    text = "pmos VDD [A] Y [B] VDD | VDD\nnmos VSS [A] ~n1 [B] Y | Y\n"
    diagram = parse(text, row)
    assert [column.kind for column in diagram.columns] == [
        "diffusion", "gate", "diffusion", "gate", "diffusion", "break", "diffusion"]
    assert diagram.columns[2].nmos == stick.Entry("gap", "n1")


def test_split_gate(row):
    diagram = parse("pmos VDD [A] Y\nnmos VSS [B] Y\n", row)
    assert diagram.columns[1].split
    assert not parse(INVERTER, row).columns[1].split


def test_cell_with_no_device(row):
    diagram = parse("pmos\nnmos\nsites 2\n", row)
    assert diagram.columns == [] and diagram.sites == 2


@pytest.mark.parametrize("name, sites", [("pecan_hv_fill_1", 1), ("pecan_hv_fill_2", 2)])
def test_fill_cells(row, name, sites):
    diagram = stick.read(ROOT / "cells" / f"{name}.stick", row)
    assert diagram.columns == [] and diagram.sites == sites


def test_sites_on_a_device_diagram(row):
    assert parse(INVERTER + "sites 4\n", row).sites == 4
    assert parse(INVERTER, row).sites is None


@pytest.mark.parametrize("track", [2, 10])
def test_wire_on_outermost_usable_track(row, track):
    text = "pmos Y [A] Y\nnmos VSS [A] Y\n" + f"wire Y {track} 1 3\n"
    diagram = parse(text, row)
    assert diagram.wires[0].track == track


# ----------------------------------------------------------------------------
# Refused diagrams
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("track", [1, 11])
def test_wire_next_to_rail_refused(row, track):
    text = "pmos Y [A] Y\nnmos VSS [A] Y\n" + f"wire Y {track} 1 3\n"
    with pytest.raises(stick.StickError, match=f"track {track} is not usable"):
        parse(text, row)


@pytest.mark.parametrize("track", [1, 11])
def test_pin_next_to_rail_refused(row, track):
    with pytest.raises(stick.StickError, match=f"track {track} is not usable"):
        parse(INVERTER + f"pin A {track}\n", row)


def test_wire_ends_on_other_net_refused(row):
    text = "pmos VDD [A] Y\nnmos VSS [A] Y\nwire Y 3 1 3\n"
    with pytest.raises(stick.StickError, match="wire Y ends at column 1"):
        parse(text, row)


def test_wire_between_two_other_nets_refused(row):
    text = "pmos VDD [A] Y [B] VDD\nnmos VSS [A] ~n1 [B] Y\nwire n1 3 1 5\n"
    with pytest.raises(stick.StickError, match="wire n1 ends at column 1"):
        parse(text, row)


def test_jumper(row):
    diagram = parse(INVERTER + "jumper Y 3 2 9\n", row)
    assert diagram.jumpers[0] == stick.Jumper("Y", 3, (2, 9), 6)
    assert diagram.jumped("Y", 3) and not diagram.jumped("A", 3)


def test_jumper_with_three_landings(row):
    jumper = parse(INVERTER + "jumper Y 3 2 6 9\n", row).jumpers[0]
    assert jumper.tracks == (2, 6, 9)


@pytest.mark.parametrize("line", ["jumper Y 3 2", "jumper Y 3"])
def test_jumper_with_one_landing_refused(row, line):
    with pytest.raises(stick.StickError, match="a jumper is 'jumper NET COLUMN TRACK TRACK"):
        parse(INVERTER + line + "\n", row)


def test_wire_with_extra_word_refused(row):
    with pytest.raises(stick.StickError, match="a wire is 'wire NET TRACK FIRST LAST'"):
        parse(INVERTER + "wire Y 5 1 3 4\n", row)


def test_jumper_on_other_net_refused(row):
    with pytest.raises(stick.StickError, match="jumper A stands at column 3"):
        parse(INVERTER + "jumper A 3 2 9\n", row)


@pytest.mark.parametrize("line, what", [("wire Y 5 3 4", "wire Y ends"),
                                        ("jumper Y 4 2 9", "jumper Y stands")])
def test_line_past_the_last_column_refused(row, line, what):
    with pytest.raises(stick.StickError, match=f"{what} at column 4, which does not exist"):
        parse(INVERTER + line + "\n", row)


@pytest.mark.parametrize("tracks", ["9 2", "2 9 6", "2 6 6"])
def test_jumper_tracks_out_of_order_refused(row, tracks):
    with pytest.raises(stick.StickError, match="lists its tracks from the lowest up"):
        parse(INVERTER + f"jumper Y 3 {tracks}\n", row)


def test_gap_beside_contact_refused(row):
    with pytest.raises(stick.StickError, match="gap must lie between two gates"):
        parse("pmos VDD [A] ~Y\nnmos VSS [A] ~Y\n", row)


def test_gate_in_one_band_refused(row):
    with pytest.raises(stick.StickError, match="one poly line"):
        parse("pmos VDD [A] Y\nnmos VSS ~n1 Y\n", row)


def test_gate_beside_break_refused(row):
    with pytest.raises(stick.StickError, match="needs diffusion on both sides"):
        parse("pmos VDD [A] |\nnmos VSS [A] |\n", row)


def test_contacts_side_by_side_refused(row):
    with pytest.raises(stick.StickError, match="side by side"):
        parse("pmos VDD Y [A] Y\nnmos VSS Y [A] Y\n", row)


def test_unequal_rows_refused(row):
    with pytest.raises(stick.StickError, match="columns"):
        parse("pmos VDD [A] Y\nnmos VSS [A]\n", row)


def test_missing_row_refused(row):
    with pytest.raises(stick.StickError, match="no nmos row"):
        parse("pmos VDD [A] Y\n", row)


def test_no_columns_without_sites_refused(row):
    with pytest.raises(stick.StickError, match="no columns; a cell with no device gives "
                                               "its width as 'sites N'"):
        parse("pmos\nnmos\n", row)


@pytest.mark.parametrize("line, message", [
    ("sites",        "a sites line is 'sites N'"),
    ("sites 2 3",    "a sites line is 'sites N'"),
    ("sites 0",      "sites 0 is not a positive count"),
    ("sites -2",     "sites -2 is not a positive count"),
    ("sites two",    "sites 'two' is not a whole number"),
    ("sites 1.5",    "sites '1.5' is not a whole number"),
])
def test_bad_sites_refused(row, line, message):
    with pytest.raises(stick.StickError, match=message):
        parse(f"pmos\nnmos\n{line}\n", row)


def test_second_sites_line_refused(row):
    with pytest.raises(stick.StickError, match="second sites line"):
        parse("pmos\nnmos\nsites 1\nsites 2\n", row)


def test_garbled_entry_refused(row):
    with pytest.raises(stick.StickError, match="not a net"):
        parse("pmos VDD [A Y\nnmos VSS [A] Y\n", row)


def test_unknown_line_refused(row):
    with pytest.raises(stick.StickError, match="unknown line"):
        parse(INVERTER + "via A 5\n", row)


def test_missing_file_refused(row, tmp_path):
    with pytest.raises(stick.StickError, match="missing"):
        stick.read(tmp_path / "none.stick", row)

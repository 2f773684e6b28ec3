# ============================================================================
# test_layout.py        gate matching, compaction and drawing
# ============================================================================

import shutil
import subprocess
import time

import klayout.db as kdb
import pytest

from pecan import build, cell, layout, lef, rules, stick
from conftest import CASES, ROOT


def draw(row, table, module=ROOT / "cells", name="pecan_hv_inv_1", diagram=None, text=None):
    source = cell.load(module, name)
    if text is None:
        text = (diagram or module / f"{name}.stick").read_text()
    return layout.draw(stick.parse(text, row, name=name), source, row, table)


def shapes(drawn, name):
    index = drawn.layout.layer(*layout.LAYERS[name])
    cell_ = drawn.layout.top_cell()
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.dbox for shape in cell_.shapes(index).each()))


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

def test_inverter_fits_three_sites(row, table):
    drawn = draw(row, table)
    assert drawn.sites == 3
    assert drawn.width == pytest.approx(1.44)
    assert drawn.columns[1] == pytest.approx(0.72)
    assert drawn.crossings["A"] == pytest.approx((0.72, 2.10))


def test_tap_fits_two_sites(row, table):
    drawn = draw(row, table, name="pecan_hv_tap_1")
    assert drawn.sites == 2
    left, right = [box for box in shapes(drawn, "pSD") if box[1] == pytest.approx(2.06)]
    assert left[2] - left[0] == pytest.approx(table["pSD.a"])
    assert right[2] - right[0] == pytest.approx(table["pSD.a"])


def count(drawn, name):
    return len(shapes(drawn, name))


@pytest.mark.parametrize("name, sites", [("pecan_hv_fill_1", 1), ("pecan_hv_fill_2", 2)])
def test_fill_draws_the_template_alone(row, table, name, sites):
    drawn = draw(row, table, name=name)
    width = sites * row.site_width
    assert drawn.sites == sites and drawn.kind == "fill"
    assert shapes(drawn, "prBoundary") == [pytest.approx((0, 0, width, row.height))]
    assert count(drawn, "GatPoly") == 0 and count(drawn, "Metal2") == 0
    assert count(drawn, "Activ") == 2
    centres = sorted({round((box[0] + box[2]) / 2, 3) for box in shapes(drawn, "Cont")})
    assert centres == pytest.approx([row.column_x(site) for site in range(sites)])
    assert count(drawn, "Cont") == 2 * sites
    for marker in ("NWell", "pSD", "ThickGateOx", "DigiBnd"):
        assert count(drawn, marker) >= 1, marker


def test_no_device_diagram_draws_its_sites(row, table):
    drawn = draw(row, table, name="pecan_hv_fill_1", text="pmos\nnmos\nsites 5\n")
    assert drawn.sites == 5 and drawn.width == pytest.approx(2.40)
    assert count(drawn, "Cont") == 10


def inverter_in(row, table, sites):
    text = (ROOT / "cells" / "pecan_hv_inv_1.stick").read_text() + f"sites {sites}\n"
    return draw(row, table, text=text)


def test_device_diagram_at_its_own_width(row, table):
    plain = draw(row, table)
    fixed = inverter_in(row, table, 3)
    assert fixed.sites == plain.sites == 3
    assert shapes(fixed, "Activ") == shapes(plain, "Activ")


def test_device_diagram_widened_and_centred(row, table):
    drawn = inverter_in(row, table, 4)
    assert drawn.sites == 4
    assert drawn.columns[1] == pytest.approx(drawn.width / 2)


def test_device_diagram_short_of_sites_refused(row, table):
    with pytest.raises(layout.LayoutError, match="pecan_hv_inv_1: its columns need 3 sites, "
                                                 "the diagram gives 2"):
        inverter_in(row, table, 2)


def test_tap_short_of_sites_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_tap_1.stick").read_text() + "sites 1\n"
    with pytest.raises(layout.LayoutError, match="its columns need 2 sites, the diagram gives 1"):
        draw(row, table, name="pecan_hv_tap_1", text=text)


def test_build_stops_on_a_diagram_short_of_sites(tmp_path, capsys):
    for folder in ("rules", "template"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "pecan_hv_inv_1.py", tmp_path / "cells")
    text = (ROOT / "cells" / "pecan_hv_inv_1.stick").read_text() + "sites 2\n"
    (tmp_path / "cells" / "pecan_hv_inv_1.stick").write_text(text)
    status = build.main(["--root", str(tmp_path), "--out", str(tmp_path / "build"), "--gds-only"])
    assert status == 1
    assert "its columns need 3 sites, the diagram gives 2" in capsys.readouterr().err


def test_whole_library_draws_fast(tmp_path):
    start = time.perf_counter()
    drawn = build.build(ROOT, tmp_path, with_verilog=False)
    assert time.perf_counter() - start < 10
    cells = ROOT / "cells"
    assert len(drawn) == len(build.cell_names(cells)) + len(build.bench_names(cells))
    assert (tmp_path / "lef" / "pecan_hv.lef").exists()
    assert not (tmp_path / "verilog" / "pecan_hv.v").exists()


def test_patched_table_moves_contacts(row, patched_table):
    plain = draw(row, patched_table())
    wider = draw(row, patched_table(Cnt_f=0.13))
    assert shapes(plain, "Cont") != shapes(wider, "Cont")


# ----------------------------------------------------------------------------
# Buffer and tie cells
# ----------------------------------------------------------------------------

BOOKED = [("pecan_hv_buf_1", 5), ("pecan_hv_tiehi", 3), ("pecan_hv_tielo", 3),
          ("pecan_hv_inv_2", 5), ("pecan_hv_inv_4", 8), ("pecan_hv_nor2_1", 5),
          ("pecan_hv_buf_2", 7), ("pecan_hv_buf_4", 10), ("pecan_hv_buf_8", 19)]


@pytest.mark.parametrize("name, booked", BOOKED)
def test_cell_draws_within_its_booked_sites(row, table, name, booked):
    drawn = draw(row, table, name=name)
    assert drawn.sites <= booked
    assert drawn.width == pytest.approx(drawn.sites * row.site_width)


@pytest.mark.parametrize("name", [name for name, _ in BOOKED])
def test_pins_cover_a_track_crossing(row, table, name):
    drawn = draw(row, table, name=name)
    source = cell.load(ROOT / "cells", name)
    signals = [port.name for port in source.ports if port.name not in layout.SUPPLY.values()]
    for net in signals:
        x, y = drawn.crossings[net]
        site = (x - row.column_x(0)) / row.site_width
        track = y / row.track_pitch
        assert site == pytest.approx(round(site)) and track == pytest.approx(round(track)), net
        assert any(box.left <= x <= box.right and box.bottom <= y <= box.top
                   for box in drawn.metal[net]), net


def tie_faults(source):
    """Ways in which a tie cell's output is not a drain held by a gate off the rails."""
    faults = []
    outputs = [port.name for port in source.ports if port.direction == "output"]
    for output in outputs:
        if not any(device.drain == output for device in source.devices):
            faults.append(f"{output} is no device drain")
    for device in source.devices:
        if device.gate in layout.SUPPLY.values():
            faults.append(f"gate of {device.name} on {device.gate}")
    return faults


@pytest.mark.parametrize("name, output, driver", [("pecan_hv_tiehi", "L_HI", "pmos"),
                                                  ("pecan_hv_tielo", "L_LO", "nmos")])
def test_tie_output_is_a_drain_with_its_gate_off_the_rails(name, output, driver):
    source = cell.load(ROOT / "cells", name)
    assert tie_faults(source) == []
    device = next(device for device in source.devices if device.drain == output)
    assert device.kind == driver

    # Gate held by a diode-connected device of the other type
    diode = [other for other in source.devices
             if other.kind != driver and other.gate == other.drain == device.gate]
    assert len(diode) == 1


def test_tie_gate_on_a_rail_is_found():
    source = cell.load(CASES / "tie_rail", "pecan_hv_tiehi")
    assert tie_faults(source) == ["gate of mp on VSS"]


# ----------------------------------------------------------------------------
# Refused sources
# ----------------------------------------------------------------------------

def test_gate_without_device_refused(row, table):
    with pytest.raises(layout.LayoutError, match="no pmos device"):
        draw(row, table, diagram=CASES / "unmatched_gate.stick")


def test_gate_with_two_devices_refused(row, table):
    with pytest.raises(layout.LayoutError, match=r"more than one device \(mp, mp_twin\)"):
        draw(row, table, module=CASES / "doubled", diagram=ROOT / "cells" / "pecan_hv_inv_1.stick")


def test_finger_count_mismatch_refused(row, table):
    with pytest.raises(layout.LayoutError, match="2 finger"):
        draw(row, table, module=CASES / "fingers", diagram=ROOT / "cells" / "pecan_hv_inv_1.stick")


def test_pin_off_its_metal_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_inv_1.stick").read_text().replace("pin     A      5",
                                                                          "pin     A      8")
    with pytest.raises(layout.LayoutError, match="pin A on track 8 covers no crossing"):
        draw(row, table, text=text)


def test_missing_module_refused(row, table, tmp_path):
    with pytest.raises(cell.CellError, match="Hdl21 module missing"):
        cell.load(tmp_path, "pecan_hv_inv_1")


# ----------------------------------------------------------------------------
# Metal1 wires
# ----------------------------------------------------------------------------

def draw_nand2(row, table, wire="wire    Y      3      3      5"):
    text = (ROOT / "cells" / "pecan_hv_nand2_1.stick").read_text()
    return draw(row, table, name="pecan_hv_nand2_1",
                text=text.replace("wire    Y      3      3      5", wire))


def test_nand2_fits_five_sites(row, table):
    drawn = draw_nand2(row, table)
    assert drawn.sites == 5
    assert drawn.width == pytest.approx(2.40)


def test_wire_joins_output_columns(row, table):
    drawn = draw_nand2(row, table)
    left, right = drawn.columns[2], drawn.columns[4]
    bars = [box for box in drawn.metal["Y"]
            if box.left <= left and box.right >= right and box.bottom <= 1.26 <= box.top]
    assert bars


def test_wire_across_gate_pad_refused(row, table):
    with pytest.raises(layout.LayoutError, match="closer than M1.b to B"):
        draw_nand2(row, table, wire="wire Y 5 3 5")


PMOS_ROWS = [2.53, 2.87, 3.21, 3.55, 3.89, 4.23]


def test_wire_under_strip_drops_channel_side_rows(table):
    kept = layout.clear_rows(PMOS_ROWS, "pmos", [(2.26, 2.78)], table, "case")
    assert kept == PMOS_ROWS[1:]
    kept = layout.clear_rows([0.70, 1.04, 1.38], "nmos", [(1.42, 1.94)], table, "case")
    assert kept == [0.70, 1.04]


@pytest.mark.parametrize("edge, kept", [(2.48, 6), (2.485, 5)])
def test_wire_just_clear_of_a_row(table, edge, kept):
    assert len(layout.clear_rows(PMOS_ROWS, "pmos", [(2.00, edge)], table, "case")) == kept


def test_two_wires_in_either_order(table):
    zones = [(2.26, 2.78), (2.68, 3.20)]
    first = layout.clear_rows(PMOS_ROWS, "pmos", zones, table, "case")
    second = layout.clear_rows(PMOS_ROWS, "pmos", zones[::-1], table, "case")
    assert first == second == PMOS_ROWS[3:]


# Listed miss: pin B finds no Via1 landing beside the Y stub in this placement.
@pytest.mark.xfail(raises=layout.LayoutError, strict=True,
                   reason="pin B on a gate pad finds no room for a Via1 landing")
def test_wire_under_vdd_strip_in_a_cell(row, table):
    drawn = draw(row, table, name="pecan_hv_nand2_1",
                 diagram=CASES / "trim" / "pecan_hv_nand2_1.stick")
    index = drawn.layout.layer(*layout.LAYERS["Cont"])
    rows = {}
    for shape in drawn.layout.top_cell().shapes(index).each():
        box = shape.dbox
        if row.pmos_bottom < box.bottom < row.pmos_top:
            rows[round(box.center().x, 3)] = rows.get(round(box.center().x, 3), 0) + 1
    assert rows[round(drawn.columns[0], 3)] < rows[round(drawn.columns[4], 3)]


def test_wire_through_every_row_refused(table):
    with pytest.raises(layout.LayoutError, match="leave no contact"):
        layout.clear_rows(PMOS_ROWS, "pmos", [(4.20, 4.70)], table, "case")


def test_breaks_side_by_side_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_inv_1.stick").read_text()
    text = text.replace("[A]    Y", "[A]    Y    |    |").replace("pin     Y      5", "pin Y 5")
    with pytest.raises(layout.LayoutError, match="two breaks side by side"):
        draw(row, table, text=text)


# ----------------------------------------------------------------------------
# Split gates
# ----------------------------------------------------------------------------

def draw_split(row, table):
    return draw(row, table, module=CASES / "split", name="case_split",
                diagram=CASES / "split" / "case_split.stick")


def poly(drawn):
    index = drawn.layout.layer(*layout.LAYERS["GatPoly"])
    return kdb.Region(drawn.layout.top_cell().begin_shapes_rec(index)).merged()


# Listed miss: the Y jumper takes the vertical track over pin A's only crossing.
@pytest.mark.xfail(raises=layout.LayoutError, strict=True,
                   reason="pin A has no crossing with Metal2 free above it")
def test_split_halves_are_gat_b_apart(row, table):
    drawn = draw_split(row, table)
    halves = poly(drawn)
    grid = int(round(table["grid"] / layout.DBU))
    assert halves.count() == 2
    assert halves.space_check(int(round(table["Gat.b"] / layout.DBU))).is_empty()
    assert not halves.space_check(int(round(table["Gat.b"] / layout.DBU)) + grid).is_empty()


# Listed miss: the joined output leaves pin A no Via1 landing on its head.
@pytest.mark.xfail(raises=layout.LayoutError, strict=True,
                   reason="pin A on a split head finds no room for a Via1 landing")
def test_split_gate_beside_joined_output(row, table):
    drawn = draw(row, table, module=CASES / "split", name="case_split",
                 diagram=CASES / "split" / "case_split_joined.stick")
    assert poly(drawn).count() == 2


# Listed miss: the Y jumper takes the vertical track over pin A's only crossing.
@pytest.mark.xfail(raises=layout.LayoutError, strict=True,
                   reason="pin A has no crossing with Metal2 free above it")
def test_split_heads_carry_their_nets(row, table):
    drawn = draw_split(row, table)
    centre = drawn.columns[1]
    assert drawn.crossings["B"][0] < centre < drawn.crossings["A"][0]


def test_xor2_fits_twelve_sites(row, table):
    drawn = draw(row, table, name="pecan_hv_xor2_1")
    assert drawn.sites == 12
    assert len(drawn.metal2) == 3


def test_jumper_frees_the_channel(row, table):
    drawn = draw(row, table, name="pecan_hv_xor2_1")
    x = drawn.columns[6]
    across = [box for box in drawn.metal["X"] if box.left <= x <= box.right
              and box.bottom < row.channel_y < box.top]
    assert not across
    assert any(box.left <= x <= box.right and box.bottom <= row.channel_y <= box.top
               for box in drawn.metal["Ab"])


def crosses_channel(drawn, net, x, row):
    return any(box.left <= x <= box.right and box.bottom < row.channel_y < box.top
               for box in drawn.metal[net])


def test_column_under_another_channel_wire_is_joined_by_wires(row, table):
    drawn = draw(row, table, name="pecan_hv_inv_4")
    first, middle, last = (drawn.columns[k] for k in (0, 4, 8))
    assert crosses_channel(drawn, "Y", first, row) and crosses_channel(drawn, "Y", last, row)
    assert not crosses_channel(drawn, "Y", middle, row)
    assert any(box.left <= middle <= box.right and box.bottom <= row.channel_y <= box.top
               for box in drawn.metal["A"])


@pytest.mark.parametrize("first, last, joined", [(2, 8, False), (2, 4, True), (6, 8, True)])
def test_column_joined_unless_a_channel_wire_passes_over_it(row, first, last, joined):
    text = (ROOT / "cells" / "pecan_hv_inv_4.stick").read_text().replace(
        "wire    A    5      2      8", f"wire    A    5      {first}      {last}")
    diagram = stick.parse(text, row, name="pecan_hv_inv_4")
    assert layout.joined_in_column(diagram, diagram.columns[4], row) is joined
    assert layout.joined_in_column(diagram, diagram.columns[0], row)


def test_pin_landing_bridges_to_its_gate_pads(row, table):
    drawn = draw(row, table, name="pecan_hv_inv_2")
    x, y = drawn.crossings["A"]
    pads = sorted((box for box in drawn.metal["A"] if box.height() > table["M1.a"] + 1e-9
                   and box.width() < drawn.width / 2), key=lambda box: box.left)
    region = kdb.Region()
    for box in drawn.metal["A"]:
        region.insert(box.to_itype(0.001))
    merged = region.merged()
    assert merged.count() == 1
    assert merged.notch_check(int(round(table["M1.b"] / 0.001))).is_empty()
    assert pads[0].right < x < pads[-1].left


def test_bridge_stops_at_another_net(table):
    own = [kdb.DBox(0.635, 1.95, 0.935, 2.25)]
    piece = [kdb.DBox(1.055, 1.995, 1.345, 2.205)]
    assert layout.bridged(piece, own, table["M1.b"])[0].left == pytest.approx(0.935)
    far = [kdb.DBox(0.635, 1.95, 0.855, 2.25)]
    assert layout.bridged(piece, far, table["M1.b"])[0].left == pytest.approx(1.055)
    above = [kdb.DBox(0.635, 2.30, 0.935, 2.60)]
    assert layout.bridged(piece, above, table["M1.b"])[0].left == pytest.approx(1.055)


def test_wire_reaches_split_head_off_the_channel(row, table):
    drawn = draw(row, table, name="pecan_hv_xor2_1")
    head = drawn.columns[5] - layout.split_gate(row, table).offset
    assert any(box.left < head < box.right and box.bottom <= 2.10 and box.top >= 2.94
               for box in drawn.metal["A"])


def test_jumper_without_metal_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_xor2_1.stick").read_text()
    text = text.replace("jumper  X     7      2      10", "jumper  X     7      2      9")
    with pytest.raises(layout.LayoutError, match="no vertical track reaches X"):
        draw(row, table, name="pecan_hv_xor2_1", text=text)


@pytest.mark.parametrize("space", [0.14, 0.25])
def test_split_gate_at_its_space_limits(row, patched_table, space):
    split = layout.split_gate(row, patched_table(Gat_b=space))
    assert split.pmos_head[0] - split.nmos_line == pytest.approx(space)


def test_split_halves_that_would_overlap_refused(row, patched_table):
    with pytest.raises(layout.LayoutError, match="halves would overlap"):
        draw_split(row, patched_table(Gat_b=0.255))


def test_split_heads_off_their_halves_refused(row, patched_table):
    with pytest.raises(layout.LayoutError, match="heads leave the ends"):
        layout.split_gate(row, patched_table(Gat_b=0.135))


# ----------------------------------------------------------------------------
# Flip-flop and Metal1 spacing
# ----------------------------------------------------------------------------

def test_dffr_fits_its_booked_sites(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    assert drawn.sites <= 34
    assert {pin for pin in drawn.crossings} >= {"CLK", "D", "RESET_B", "Q"}


def test_dffr_jumper_lands_on_three_tracks(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    via = layout.LAYERS["Via1"]
    cell_ = drawn.layout.top_cell()
    x = drawn.columns[20]
    heights = sorted(round(shape.dbox.center().y, 3)
                     for shape in cell_.shapes(drawn.layout.layer(*via)).each()
                     if abs(shape.dbox.center().x - x) < row.site_width)
    assert {0.84, 2.94, 4.2} <= set(heights)


def test_wire_ends_on_head_not_on_passing_wire(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    head = drawn.columns[15] + layout.split_gate(row, table).offset
    track_4, head_bottom = row.track_y(4), 2.02
    assert any(box.left < head < box.right and box.bottom <= track_4 and box.top >= head_bottom
               for box in drawn.metal["ckb"])


def test_wire_at_jumped_column_meets_strip_on_its_side(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    x, track_9 = drawn.columns[14], row.track_y(9)
    region = kdb.Region()
    for box in drawn.metal["s1"]:
        region.insert(box.to_itype(layout.DBU))
    probe = kdb.Box(int((x - 0.01) / layout.DBU), int(track_9 / layout.DBU),
                    int((x + 0.01) / layout.DBU), int(4.30 / layout.DBU))
    assert (kdb.Region(probe) - region.merged()).is_empty()


def test_wire_end_with_neither_stub_nor_landing_refused(row, table):
    text = (ROOT / "cells" / "pecan_hv_dffr_1.stick").read_text()
    assert "jumper  ck       21   2     7     10" in text
    text = text.replace("jumper  ck       21   2     7     10", "jumper  ck       21   2     10")
    with pytest.raises(layout.LayoutError, match="wire ck on track 7 ends at column 21 with "
                                                 "neither a stub nor a jumper landing"):
        draw(row, table, name="pecan_hv_dffr_1", text=text)


@pytest.mark.parametrize("name", ["pecan_hv_xor2_1", "pecan_hv_dffr_1"])
def test_pin_crossings_have_metal2_free_above(row, table, name):
    drawn = draw(row, table, name=name)
    for net, (x, y) in drawn.crossings.items():
        assert not any(line.left < x < line.right and line.bottom - 0.4 < y < line.top + 0.4
                       for line in drawn.metal2), net


def narrow_row(row):
    return stick.parse("pmos VDD [A] Y [B] VDD\nnmos VSS [A] ~n [B] Y\n", row).columns


@pytest.mark.parametrize("narrow, contact", [(1, 2), (3, 2)])
def test_contact_beside_narrower_gate_moves_out(row, table, narrow, contact):
    columns = narrow_row(row)
    heights = {0: 2.0, 1: 2.0, 2: 2.0, 3: 2.0, 4: 2.0}
    heights[narrow] = 1.0
    lengths = {2: 0.45, 4: 0.45}
    later = max(narrow, contact)
    pitch = layout.stepped_distance(heights, later, table, lengths, columns, "pmos")
    expected = 0.45 / 2 + table["Gat.d"] + table["Cnt.c"] + table["Cnt.a"] / 2
    assert pitch == pytest.approx(expected)


def test_contact_beside_gate_of_equal_width_keeps_its_pitch(row, table):
    columns = narrow_row(row)
    heights = {position: 2.0 for position in range(5)}
    assert layout.stepped_distance(heights, 2, table, {2: 0.45, 4: 0.45}, columns, "pmos") == 0


@pytest.mark.parametrize("first, second", [(1.08, 0.54), (0.54, 1.08)])
def test_gap_and_contact_take_the_taller_gate(row, first, second):
    diagram = stick.parse("pmos VDD [A] Y [B] VDD\nnmos VSS [A] ~n [B] Y\n", row)
    matched = {(2, "nmos"): cell.Device("a", "nmos", "A", "n", "VSS", "VSS", first, 0.45, 1),
               (4, "nmos"): cell.Device("b", "nmos", "B", "Y", "n", "VSS", second, 0.45, 1)}
    runs, heights = layout.band_heights(diagram, matched, "nmos")
    assert runs == [[0, 1, 2, 3, 4]]
    assert heights == {0: first, 1: first, 2: 1.08, 3: second, 4: second}


def test_pin_whose_only_crossing_is_under_a_jumper_refused(row, table):
    with pytest.raises(layout.LayoutError, match="pin A on track 5 has no crossing with room "
                                                 "for a Via1 landing and Metal2 above it"):
        draw_split(row, table)


def test_dffr_keeper_diffusion_steps_clear_of_its_poly(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    keeper = drawn.columns[11]
    step = round(keeper - 0.45 / 2 - table["Gat.d"], 3)
    region = kdb.Region()
    for box in shapes(drawn, "Activ"):
        region.insert(kdb.DBox(*box).to_itype(layout.DBU))
    edges = [edge for edge in region.merged().edges().each()
             if edge.dx() == 0 and abs(edge.p1.x * layout.DBU - step) < 1e-6]
    assert edges, f"no Activ step at x = {step}"


def test_dffr_metal1_islands_meet_least_area(row, table):
    drawn = draw(row, table, name="pecan_hv_dffr_1")
    for net, boxes in drawn.metal.items():
        region = kdb.Region()
        for box in boxes:
            region.insert(box.to_itype(layout.DBU))
        for polygon in region.merged().each():
            assert polygon.area() * layout.DBU ** 2 >= table["M1.d"] - 1e-9, net


@pytest.mark.parametrize("across, along, clear", [(0.108, 0.144, True),
                                                  (0.107, 0.143, False),
                                                  (0.18, 0.0, True),
                                                  (0.0, 0.175, False)])
def test_spacing_is_measured_corner_to_corner(across, along, clear):
    fixed = kdb.DBox(0.0, 0.0, 0.3, 0.3)
    moved = kdb.DBox(0.3 + across, 0.3 + along, 0.6 + across, 0.6 + along)
    metal = {"B": [moved]}
    assert (layout.crossed_net(fixed, "A", metal, 0.18) is None) == clear
    metal = {"B": [fixed]}
    assert (layout.crossed_net(moved, "A", metal, 0.18) is None) == clear


def test_landing_covers_a_narrow_strip(table):
    strip = kdb.DBox(1.00, 4.18, 1.16, 4.44)
    landing = kdb.DBox(0.735, 4.095, 1.025, 4.305)
    pieces = list(layout.joins(landing, strip, 0.88, [strip], table, 0.005))
    first = pieces[0][0]
    assert first.left == pytest.approx(0.735) and first.right == pytest.approx(1.16)


def test_landing_on_one_row_strip_stretched_to_least_area(table):
    strip = kdb.DBox(1.00, 0.65, 1.16, 0.91)
    landing = kdb.DBox(0.815, 0.735, 1.105, 0.945)
    for pieces in layout.joins(landing, strip, 0.96, [strip], table, 0.005):
        assert layout.island_area(pieces, [strip]) >= table["M1.d"] - 1e-9
        assert all(round(edge / 0.005, 6).is_integer()
                   for piece in pieces for edge in (piece.left, piece.right))


@pytest.mark.parametrize("top, stretched", [(0.91, True), (1.00, False)])
def test_landing_stretched_only_below_least_area(table, top, stretched):
    strip = kdb.DBox(1.00, 0.65, 1.16, top)
    landing = kdb.DBox(0.815, 0.735, 1.105, 0.945)
    first = next(layout.joins(landing, strip, 0.96, [strip], table, 0.005))[0]
    assert layout.island_area([first], [strip]) >= table["M1.d"] - 1e-9
    plain = kdb.DBox(0.815, 0.735, 1.16, 0.945)
    assert (first != plain) == stretched


def test_landing_on_long_wire_kept_as_drawn(table):
    wire = kdb.DBox(0.0, 2.86, 3.0, 3.02)
    landing = kdb.DBox(0.855, 2.835, 1.145, 3.045)
    assert list(layout.joins(landing, wire, 1.0, [wire], table, 0.005)) == [[landing]]


# ----------------------------------------------------------------------------
# LEF classes
# ----------------------------------------------------------------------------

def macro_lines(row, table, tmp_path, name):
    drawn = draw(row, table, name=name)
    path = tmp_path / f"{name}.gds"
    drawn.layout.write(str(path))
    source = cell.load(ROOT / "cells", name)
    return lef.macro(path, source, row.site_name, drawn.kind).splitlines()


@pytest.mark.parametrize("name, kind", [("pecan_hv_tap_1", "CORE WELLTAP"),
                                        ("pecan_hv_fill_1", "CORE SPACER"),
                                        ("pecan_hv_fill_2", "CORE SPACER"),
                                        ("pecan_hv_tiehi", "CORE TIEHIGH"),
                                        ("pecan_hv_tielo", "CORE TIELOW"),
                                        ("pecan_hv_inv_1", "CORE")])
def test_macro_class_of_a_drawn_cell(row, table, tmp_path, name, kind):
    assert f"  CLASS {kind} ;" in macro_lines(row, table, tmp_path, name)


def test_outputs_of_both_constants_refused():
    source = cell.load(CASES / "tie", "case_both")
    with pytest.raises(lef.LefError, match="HI = 1, LO = 0 fit neither a tie class nor CORE"):
        lef.macro_class(source, "core")


def test_constant_beside_logic_refused():
    source = cell.load(ROOT / "cells", "pecan_hv_tiehi")
    source.function = {"Z": "1", "Y": "!A"}
    with pytest.raises(lef.LefError, match="fit neither a tie class nor CORE"):
        lef.macro_class(source, "core")


def test_tie_name_alone_gives_no_tie_class():
    source = cell.load(ROOT / "cells", "pecan_hv_inv_1")
    source.name = "pecan_hv_tiehi"
    assert lef.macro_class(source, "core") == "CORE"


# ----------------------------------------------------------------------------
# Fault patches
# ----------------------------------------------------------------------------

def patched_rules(tmp_path, name):
    copy = tmp_path / "copy"
    (copy / "rules").mkdir(parents=True)
    shutil.copy(ROOT / "rules" / "sg13g2.tsv", copy / "rules")
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    return rules.load(copy / "rules" / "sg13g2.tsv")


def test_poly_space_patch_says_it_is_a_test_bug():
    first = (ROOT / "tests" / "faults" / "poly_space.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_poly_space_patch_moves_xor2_split_heads(row, table, tmp_path):
    faulty = patched_rules(tmp_path, "poly_space")
    assert faulty["Gat.b"] < table["Gat.b"]
    plain = draw(row, table, name="pecan_hv_xor2_1")
    moved = draw(row, faulty, name="pecan_hv_xor2_1")
    assert shapes(plain, "GatPoly") != shapes(moved, "GatPoly")

    kit = int(round(table["Gat.b"] / layout.DBU))
    assert poly(plain).space_check(kit).is_empty()
    assert not poly(moved).space_check(kit).is_empty()

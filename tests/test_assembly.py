# ============================================================================
# test_assembly.py        bench cells assembled from library cells
# ============================================================================

import shutil

import klayout.db as kdb
import pytest

from pecan import assembly, build, cell, layout, stick
from pecan.layout import Drawn
from conftest import CASES, ROOT

BENCHES = ("pecan_hv_ring11", "pecan_hv_div2")


@pytest.fixture(scope="module")
def leaves():
    from pecan import rules, template
    table = rules.load(ROOT / "rules" / "sg13g2.tsv")
    row = template.load(ROOT / "template" / "pecan_hv.toml", table)
    return {name: layout.draw(stick.read(ROOT / "cells" / f"{name}.stick", row),
                              cell.load(ROOT / "cells", name), row, table)
            for name in build.cell_names(ROOT / "cells")}


def assemble(name, leaves, row, table, cells_dir=ROOT / "cells"):
    return assembly.draw(assembly.load(cells_dir, name), leaves, row, table)


def divider_copy(tmp_path, row_case):
    """The divider's sources beside a crafted placement."""
    for name in ("pecan_hv_div2", "pecan_hv_dffr_1", "pecan_hv_inv_1"):
        shutil.copy(ROOT / "cells" / f"{name}.py", tmp_path)
    shutil.copy(CASES / "assembly" / f"{row_case}.row", tmp_path / "pecan_hv_div2.row")
    return tmp_path


def boxes(result, name):
    index = result.layout.layer(*assembly.LAYERS[name])
    top = result.layout.cell(result.name)
    return [shape.dbox for shape in top.shapes(index).each() if shape.is_box()]


def labels(result, name):
    index = result.layout.layer(*assembly.LAYERS[name])
    top = result.layout.cell(result.name)
    return sorted(shape.text_string for shape in top.shapes(index).each() if shape.is_text())


# ----------------------------------------------------------------------------
# Bench cells as drawn
# ----------------------------------------------------------------------------

def test_ring_places_thirteen_cells_between_taps(leaves, row, table):
    result = assemble("pecan_hv_ring11", leaves, row, table)
    cells = [item.cell for item in result.placed]
    assert cells == ["pecan_hv_tap_1"] + ["pecan_hv_inv_1"] * 12 + ["pecan_hv_tap_1"]
    assert result.width == pytest.approx(2 * 0.96 + 12 * 1.44)
    assert result.sites == 40


def test_ring_routes_every_node_and_the_output(leaves, row, table):
    result = assemble("pecan_hv_ring11", leaves, row, table)
    routes = {item.net: item for item in result.routes}
    assert sorted(routes) == sorted([f"n{k}" for k in range(1, 12)] + ["Y"])
    assert len(routes["n1"].vias2) == 3
    assert all(len(routes[f"n{k}"].vias2) == 2 for k in range(2, 12))
    assert labels(result, "Metal3.text") == sorted(routes)
    assert labels(result, "Metal1.text") == ["VDD", "VSS"]


def test_return_wire_spans_the_ring(leaves, row, table):
    result = assemble("pecan_hv_ring11", leaves, row, table)
    wire = next(item.metal3 for item in result.routes if item.net == "n1")
    first = result.placed[1].x + leaves["pecan_hv_inv_1"].crossings["A"][0]
    last = result.placed[-2].x + leaves["pecan_hv_inv_1"].crossings["A"][0]
    assert wire.left < first and wire.right > last


def test_only_ports_get_pin_shapes(leaves, row, table):
    result = assemble("pecan_hv_div2", leaves, row, table)
    pins = boxes(result, "Metal3.pin")
    routes = {item.net: item.metal3 for item in result.routes}
    assert sorted(routes) == ["CLK", "D", "Q", "RESET_B"]
    corner = lambda box: (round(box.left, 3), round(box.bottom, 3))
    assert sorted(map(corner, pins)) == sorted(corner(routes[net])
                                               for net in ("CLK", "Q", "RESET_B"))


def test_library_cells_are_instances_not_copies(leaves, row, table):
    result = assemble("pecan_hv_div2", leaves, row, table)
    top = result.layout.cell("pecan_hv_div2")
    children = sorted(result.layout.cell(item.cell_index).name for item in top.each_inst())
    assert children == ["pecan_hv_dffr_1", "pecan_hv_inv_1", "pecan_hv_tap_1", "pecan_hv_tap_1"]
    gate = result.layout.layer(*layout.LAYERS["GatPoly"])
    assert top.shapes(gate).is_empty()


@pytest.mark.parametrize("name", BENCHES)
def test_wires_keep_spacing_width_and_area(leaves, row, table, name):
    result = assemble(name, leaves, row, table)
    space = table["Mn.b"]
    for metal in ("Metal2", "Metal3"):
        shapes = boxes(result, metal)
        if metal == "Metal2":
            shapes += [kdb.DBox(item.x + box.left, box.bottom, item.x + box.right, box.top)
                       for item in result.placed for box in leaves[item.cell].metal2]
        for first in range(len(shapes)):
            box = shapes[first]
            assert min(box.width(), box.height()) >= table["Mn.a"] - 1e-9
            assert box.area() >= table["Mn.d"] - 1e-9
            assert assembly.spaced(box, shapes[first + 1:], space)


def test_stacked_vias_get_a_metal2_of_least_area(leaves, row, table):
    result = assemble("pecan_hv_ring11", leaves, row, table)
    n1 = next(item for item in result.routes if item.net == "n1")
    assert n1.y == pytest.approx(2.10)
    for box in n1.metal2:
        assert box.area() >= table["Mn.d"] - 1e-9
        assert box.height() == pytest.approx(0.72)


def test_spacing_just_past_the_limit(table):
    space = table["Mn.b"]
    wire = kdb.DBox(0, 0, 0.2, 1.0)
    assert assembly.spaced(wire, [kdb.DBox(0.2 + space, 0, 0.4 + space, 1.0)], space)
    assert not assembly.spaced(wire, [kdb.DBox(0.195 + space, 0, 0.4 + space, 1.0)], space)
    assert not assembly.spaced(wire, [kdb.DBox(0, 1.0 + space - 0.005, 0.2, 2.0)], space)


def test_build_writes_the_bench_cells_and_keeps_them_out_of_the_lef(tmp_path):
    result = build.build(ROOT, tmp_path, gds_only=False, with_verilog=False)
    names = [item.name for item in result]
    assert set(BENCHES) <= set(names)
    for name in BENCHES:
        assert (tmp_path / "gds" / f"{name}.gds").exists()
        text = (tmp_path / "spice" / f"{name}.spice").read_text()
        assert text.startswith(f"* spice/{name}.spice        generated by pecan/build.py")
        assert f".SUBCKT {name}" in text
    lef_text = (tmp_path / "lef" / "pecan_hv.lef").read_text()
    assert all(f"MACRO {name}" not in lef_text for name in BENCHES)


def test_a_bench_cell_built_alone_draws_its_library_cells(tmp_path):
    result = build.build(ROOT, tmp_path, ["pecan_hv_div2"], gds_only=True)
    assert [item.name for item in result] == ["pecan_hv_div2"]
    read = kdb.Layout()
    read.read(str(tmp_path / "gds" / "pecan_hv_div2.gds"))
    assert read.cell("pecan_hv_dffr_1") is not None


def test_build_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(cell.CellError, match="pecan_hv_div3"):
        build.build(ROOT, tmp_path, ["pecan_hv_div3"], gds_only=True)


# ----------------------------------------------------------------------------
# Placement and track requests
# ----------------------------------------------------------------------------

def test_requested_tracks_at_both_edges_are_kept(tmp_path, leaves, row, table):
    result = assemble("pecan_hv_div2", leaves, row, table, divider_copy(tmp_path, "track_edges"))
    tracks = {item.net: item.track for item in result.routes}
    assert tracks["D"] == row.last_track and tracks["CLK"] == row.first_track


@pytest.mark.parametrize("case, message", [
    ("track_low",    "track 1 of D is outside 2 to 10"),
    ("track_high",   "track 11 of D is outside 2 to 10"),
    ("track_shared", "net D finds no free Metal3 track"),
    ("doubled",      r"placed twice \['feedback'\]"),
    ("unplaced",     r"not placed \['feedback'\]"),
    ("logic_filler", "pecan_hv_nand2_1 has logic"),
    ("unknown_cell", "pecan_hv_bridge is neither"),
])
def test_placement_faults_stop_the_drawing(tmp_path, leaves, row, table, case, message):
    with pytest.raises(assembly.AssemblyError, match=message):
        assemble("pecan_hv_div2", leaves, row, table, divider_copy(tmp_path, case))


@pytest.mark.parametrize("case, message", [
    ("keyword",      "unknown keyword 'flip'"),
    ("garbled",      "track takes a net and a track number"),
    ("track_supply", "VDD is no signal net"),
])
def test_garbled_placement_is_refused(tmp_path, case, message):
    with pytest.raises(assembly.AssemblyError, match=message):
        assembly.load(divider_copy(tmp_path, case), "pecan_hv_div2")


def test_missing_placement_is_refused(tmp_path):
    divider_copy(tmp_path, "doubled")
    (tmp_path / "pecan_hv_div2.row").unlink()
    with pytest.raises(assembly.AssemblyError, match="placement missing"):
        assembly.load(tmp_path, "pecan_hv_div2")


def test_missing_module_is_refused(tmp_path):
    with pytest.raises(assembly.AssemblyError, match="Hdl21 module missing"):
        assembly.load(tmp_path, "pecan_hv_div2")


def test_pins_sharing_a_column_are_refused(leaves, row, table):
    plan = assembly.load(ROOT / "cells", "pecan_hv_div2")
    inverter = leaves["pecan_hv_inv_1"]
    crossed = dict(inverter.crossings, Y=inverter.crossings["A"])
    fake = dict(leaves, pecan_hv_inv_1=Drawn("pecan_hv_inv_1", inverter.width, inverter.sites,
                                             inverter.layout, crossings=crossed))
    with pytest.raises(assembly.AssemblyError, match="share the column"):
        assembly.draw(plan, fake, row, table)

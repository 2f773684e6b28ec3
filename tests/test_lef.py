# ============================================================================
# test_lef.py        antenna data and faults of the LEF macros
# ============================================================================

import klayout.db as kdb
import pytest

from pecan import build, cell, layout, lef
from conftest import ROOT

CELLS   = build.cell_names(ROOT / "cells")
SITE    = "pecan_hv_site"
TOLERANCE = 0.0001      # um2, the last place of the LEF figures


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    drawn = build.build(ROOT, out, names=CELLS, with_verilog=False)
    return out, {result.name: result.kind for result in drawn}


def macro(built, name, path=None, source=None):
    out, kinds = built
    path = path or out / "gds" / f"{name}.gds"
    source = source or cell.load(ROOT / "cells", name)
    return lef.macro(path, source, SITE, kinds[name])


def antenna(text):
    """Antenna keywords of each pin, with their values."""
    found, pin = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            pin = words[1]
            found[pin] = {}
        elif line.startswith("  END ") and words[1] == pin:
            pin = None
        elif pin and words[0].startswith("ANTENNA"):
            assert words[0] not in found[pin], f"{pin} repeats {words[0]}"
            found[pin][words[0]] = words[1]
            if words[0] != "ANTENNAMODEL":
                assert words[2:] == ["LAYER", "Metal1", ";"], line
    return found


def gate_sum(source, pin):
    return sum(device.width * device.length for device in source.devices if device.gate == pin)


# ----------------------------------------------------------------------------
# Gate and diffusion areas
# ----------------------------------------------------------------------------

def test_inverter_input_is_w_times_l(built):
    pins = antenna(macro(built, "pecan_hv_inv_1"))
    assert pins["A"]["ANTENNAMODEL"] == "OXIDE1"
    assert pins["A"]["ANTENNAGATEAREA"] == "1.3860"
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(2.00 * 0.45 + 1.08 * 0.45,
                                                                 abs=TOLERANCE)
    assert "ANTENNADIFFAREA" not in pins["A"]


def test_four_fingers_sum_on_inv_4(built):
    pins = antenna(macro(built, "pecan_hv_inv_4"))
    assert float(pins["A"]["ANTENNAGATEAREA"]) == pytest.approx(4 * 1.386, abs=TOLERANCE)


@pytest.mark.parametrize("name, pin", [("pecan_hv_buf_8", "A"),
                                       ("pecan_hv_dffr_1", "RESET_B")])
def test_pin_against_its_devices(built, name, pin):
    source = cell.load(ROOT / "cells", name)
    gates = [device for device in source.devices if device.gate == pin]
    assert len(gates) >= 2
    pins = antenna(macro(built, name))
    assert float(pins[pin]["ANTENNAGATEAREA"]) == pytest.approx(gate_sum(source, pin),
                                                                abs=TOLERANCE)


@pytest.mark.parametrize("name", CELLS)
def test_every_signal_pin_carries_its_area(built, name):
    source = cell.load(ROOT / "cells", name)
    pins = antenna(macro(built, name))
    for port in source.ports:
        keys = pins[port.name]
        if port.name in lef.USE:
            assert keys == {}, port.name
        elif port.direction == "input":
            assert set(keys) == {"ANTENNAMODEL", "ANTENNAGATEAREA"}, port.name
            assert float(keys["ANTENNAGATEAREA"]) == pytest.approx(gate_sum(source, port.name),
                                                                   abs=TOLERANCE)
        else:
            assert set(keys) == {"ANTENNADIFFAREA"}, port.name
            assert float(keys["ANTENNADIFFAREA"]) > 0


def test_inverter_output_is_its_drain_columns(built, table):
    # Each drain column runs Cnt.f from the gate to the contact, Cnt.a across it and
    # Cnt.c beyond, over the full width of both devices.
    column = table["Cnt.f"] + table["Cnt.a"] + table["Cnt.c"]
    pins = antenna(macro(built, "pecan_hv_inv_1"))
    assert set(pins["Y"]) == {"ANTENNADIFFAREA"}
    assert float(pins["Y"]["ANTENNADIFFAREA"]) == pytest.approx(column * (2.00 + 1.08),
                                                                abs=TOLERANCE)


@pytest.mark.parametrize("name", ["pecan_hv_tap_1", "pecan_hv_fill_1", "pecan_hv_fill_2"])
def test_cell_without_signal_pins_has_no_antenna_data(built, name):
    assert "ANTENNA" not in macro(built, name)


def test_library_file_holds_the_antenna_data(built):
    out, _ = built
    text = (out / "lef" / "pecan_hv.lef").read_text()
    assert "      ANTENNAGATEAREA 1.3860 LAYER Metal1 ;" in text


# ----------------------------------------------------------------------------
# Edited layouts
# ----------------------------------------------------------------------------

def edited(built, tmp_path, name, edit):
    out, _ = built
    copy = kdb.Layout()
    copy.read(str(out / "gds" / f"{name}.gds"))
    edit(copy, copy.cell(name))
    path = tmp_path / f"{name}.gds"
    copy.write(str(path))
    return path


def index(copy, name):
    return copy.layer(*layout.LAYERS[name])


def metal_of(copy, top, pin):
    """Metal1 of the island under a pin's label."""
    for shape in top.shapes(index(copy, "Metal1.text")).each():
        if shape.text.string == pin:
            point = kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1,
                            shape.text.y + 1)
            metal = kdb.Region(top.begin_shapes_rec(index(copy, "Metal1"))).merged()
            return metal.interacting(kdb.Region(point))
    raise AssertionError(f"no label {pin}")


def erase(copy, top, name, region):
    shapes = top.shapes(index(copy, name))
    doomed = [shape for shape in shapes.each()
              if not region.interacting(kdb.Region(shape.polygon)).is_empty()]
    assert doomed, f"nothing to erase on {name}"
    for shape in doomed:
        shapes.erase(shape)


def cut_poly_contact(copy, top):
    """Deliberate test bug: the contact that joins A's Metal1 to its poly is erased."""
    erase(copy, top, "Cont", kdb.Region(top.begin_shapes_rec(index(copy, "GatPoly"))))


def cut_drain_contacts(copy, top):
    """Deliberate test bug: every contact under Y's Metal1 is erased."""
    erase(copy, top, "Cont", metal_of(copy, top, "Y"))


def cut_gate_diffusion(copy, top):
    """Deliberate test bug: the Activ under the gate is erased, so A's poly crosses none."""
    poly = kdb.Region(top.begin_shapes_rec(index(copy, "GatPoly")))
    shapes = top.shapes(index(copy, "Activ"))
    doomed = [shape for shape in shapes.each()
              if (kdb.Region(shape.polygon) - poly).is_empty()]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def cut_pin_metal(copy, top):
    """Deliberate test bug: the Metal1 under A's label is erased, its pin shape kept."""
    erase(copy, top, "Metal1", metal_of(copy, top, "A"))


def join_input_to_output(copy, top):
    """Metal1 from A's pad to Y's drain column, so that A's net holds a drain."""
    pad, drain = metal_of(copy, top, "A").bbox(), metal_of(copy, top, "Y").bbox()
    bridge = kdb.Box(pad.right - 10, pad.center().y - 100, drain.left + 10,
                     pad.center().y + 100)
    top.shapes(index(copy, "Metal1")).insert(bridge)


def test_input_cut_from_its_poly_refused(built, tmp_path):
    path = edited(built, tmp_path, "pecan_hv_inv_1", cut_poly_contact)
    with pytest.raises(lef.LefError, match="pecan_hv_inv_1 input A reaches no gate"):
        macro(built, "pecan_hv_inv_1", path)


def test_input_poly_over_no_diffusion_refused(built, tmp_path):
    path = edited(built, tmp_path, "pecan_hv_inv_1", cut_gate_diffusion)
    with pytest.raises(lef.LefError, match="pecan_hv_inv_1 input A reaches no gate"):
        macro(built, "pecan_hv_inv_1", path)


def test_output_without_drain_contacts_refused(built, tmp_path):
    path = edited(built, tmp_path, "pecan_hv_inv_1", cut_drain_contacts)
    with pytest.raises(lef.LefError, match="pecan_hv_inv_1 output Y reaches no diffusion"):
        macro(built, "pecan_hv_inv_1", path)


def test_label_over_no_metal_refused(built, tmp_path):
    path = edited(built, tmp_path, "pecan_hv_inv_1", cut_pin_metal)
    with pytest.raises(lef.LefError, match="pecan_hv_inv_1 pin A has no Metal1 under its label"):
        macro(built, "pecan_hv_inv_1", path)


def test_input_on_a_drain_carries_both_areas(built, tmp_path):
    # No cell of the library joins an input to a drain, so this edited inverter
    # is the one case of an input that carries ANTENNADIFFAREA.
    path = edited(built, tmp_path, "pecan_hv_inv_1", join_input_to_output)
    pins = antenna(macro(built, "pecan_hv_inv_1", path))
    plain = antenna(macro(built, "pecan_hv_inv_1"))
    assert set(pins["A"]) == {"ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA"}
    assert pins["A"]["ANTENNAGATEAREA"] == plain["A"]["ANTENNAGATEAREA"]
    assert pins["A"]["ANTENNADIFFAREA"] == plain["Y"]["ANTENNADIFFAREA"]
    assert pins["Y"] == plain["Y"]


def test_inout_signal_pin_refused(built):
    source = cell.load(ROOT / "cells", "pecan_hv_inv_1")
    source.ports = [cell.Port(port.name, "inout" if port.name == "A" else port.direction)
                    for port in source.ports]
    with pytest.raises(lef.LefError, match="pin A is inout"):
        macro(built, "pecan_hv_inv_1", source=source)


# ----------------------------------------------------------------------------
# Missing and garbled layouts
# ----------------------------------------------------------------------------

def test_missing_gds_refused(built, tmp_path):
    with pytest.raises(lef.LefError, match="GDS missing"):
        macro(built, "pecan_hv_inv_1", tmp_path / "pecan_hv_inv_1.gds")


def test_garbled_gds_refused(built, tmp_path):
    path = tmp_path / "pecan_hv_inv_1.gds"
    path.write_bytes(b"pecan_hv_inv_1 is no stream\n")
    with pytest.raises(lef.LefError, match="unreadable GDS"):
        macro(built, "pecan_hv_inv_1", path)


def test_gds_without_the_cell_refused(built, tmp_path):
    def rename(copy, top):
        top.name = "pecan_hv_other"
    path = edited(built, tmp_path, "pecan_hv_inv_1", rename)
    with pytest.raises(lef.LefError, match="no cell pecan_hv_inv_1"):
        macro(built, "pecan_hv_inv_1", path)


def test_label_on_no_pin_shape_refused(built, tmp_path):
    def stray(copy, top):
        top.shapes(index(copy, "Metal1.text")).insert(kdb.DText("A", kdb.DTrans(0.72, 3.50)))
    path = edited(built, tmp_path, "pecan_hv_inv_1", stray)
    with pytest.raises(lef.LefError, match="label A lies on no pin shape"):
        macro(built, "pecan_hv_inv_1", path)

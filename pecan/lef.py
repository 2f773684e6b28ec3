# ============================================================================
# lef.py        LEF abstract written from the drawn layout
# ============================================================================

from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from pecan.layout import LAYERS


class LefError(Exception):
    pass


USE     = {"VDD": "POWER", "VSS": "GROUND"}
DRAWN   = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TIES    = {"1": "CORE TIEHIGH", "0": "CORE TIELOW"}
JOINS   = (("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"),
           ("Metal1", "Via1"), ("Via1", "Metal2"))


# ----------------------------------------------------------------------------
# Classes and rectangles
# ----------------------------------------------------------------------------

def macro_class(source, kind):
    """Tap and fill by their drawing, tie cells by a constant function."""
    if kind in DRAWN:
        return DRAWN[kind]
    values = [function.strip() for function in source.function.values()]
    tied = [value for value in values if value in TIES]
    if not tied:
        return "CORE"
    classes = {TIES[value] for value in tied}
    if len(classes) > 1 or len(tied) < len(values) or source.flipflop:
        functions = ", ".join(f"{output} = {function}"
                              for output, function in source.function.items())
        raise LefError(f"{source.name}: outputs {functions} fit neither a tie class "
                       "nor CORE")
    return classes.pop()


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rectangles(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError("pin or obstruction shape is not rectilinear")
        boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(boxes)


def rect_line(box):
    return "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------

class Nets:
    """Nets of a cell through poly, diffusion, contacts, Metal1 and Metal2."""

    def __init__(self, layout, cell):
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.extractor.make_layer(layer(layout, name), name)
                       for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")}

        # Activ is cut at every gate, so that a channel joins no source to its drain
        activ = self.extractor.make_layer(layer(layout, "Activ"), "Activ")
        self.layers["diffusion"] = activ - self.layers["GatPoly"]
        self.extractor.register(self.layers["diffusion"], "diffusion")

        for region in self.layers.values():
            self.extractor.connect(region)
        for first, second in JOINS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()
        self.activ = kdb.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
        self.square = layout.dbu ** 2

    def areas(self, spots):
        """Gate and diffusion area in um2 of the nets under the label spots."""
        gates, diffusion = kdb.Region(), kdb.Region()
        for spot in spots:
            # probe_net also answers with the net of a lone contact under the spot,
            # so the net's own Metal1 must cover it
            net = self.extractor.probe_net(self.layers["Metal1"], spot.center())
            if net is None:
                return None
            metal = self.extractor.shapes_of_net(net, self.layers["Metal1"], True)
            if metal.interacting(kdb.Region(spot)).is_empty():
                return None
            gates += self.extractor.shapes_of_net(net, self.layers["GatPoly"], True)
            diffusion += self.extractor.shapes_of_net(net, self.layers["diffusion"], True)
        return (gates & self.activ).area() * self.square, diffusion.area() * self.square


def antenna_lines(nets, gds_path, source, port, spots):
    if port.direction not in ("input", "output"):
        raise LefError(f"{gds_path}: {source.name} pin {port.name} is {port.direction}, "
                       "and antenna data is written for inputs and outputs only")
    areas = nets.areas(spots)
    if areas is None:
        raise LefError(f"{gds_path}: {source.name} pin {port.name} has no Metal1 under "
                       "its label")
    gate, diffusion = areas
    if port.direction == "input" and not gate:
        raise LefError(f"{gds_path}: {source.name} input {port.name} reaches no gate")
    if port.direction == "output" and not diffusion:
        raise LefError(f"{gds_path}: {source.name} output {port.name} reaches no diffusion")

    lines = []
    if diffusion:
        lines += [f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;"]
    if port.direction == "input":
        lines += ["    ANTENNAMODEL OXIDE1 ;",
                  f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
    return lines


# ----------------------------------------------------------------------------
# Macros
# ----------------------------------------------------------------------------

def macro(gds_path, source, site, kind):
    if not Path(gds_path).is_file():
        raise LefError(f"{gds_path}: GDS missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: unreadable GDS ({error})") from None
    cell = layout.cell(source.name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {source.name}")
    dbu = layout.dbu

    boundary = kdb.Region(cell.begin_shapes_rec(layer(layout, "prBoundary")))
    if boundary.is_empty():
        raise LefError(f"{gds_path}: no prBoundary")
    outline = boundary.bbox()
    width, height = outline.width() * dbu, outline.height() * dbu

    # Pins by their labels
    pin_layer = kdb.Region(cell.begin_shapes_rec(layer(layout, "Metal1.pin")))
    pins, labels = {}, defaultdict(list)
    for shape in cell.shapes(layer(layout, "Metal1.text")).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        touched = pin_layer.interacting(kdb.Region(point))
        if touched.is_empty():
            raise LefError(f"{gds_path}: label {text.string} lies on no pin shape")
        pins[text.string] = pins.get(text.string, kdb.Region()) + touched
        labels[text.string].append(point)

    directions = {port.name: port.direction for port in source.ports}
    if set(pins) != set(directions):
        raise LefError(f"{gds_path}: labels {sorted(pins)} differ from ports {sorted(directions)}")

    metal = kdb.Region(cell.begin_shapes_rec(layer(layout, "Metal1")))
    covered = kdb.Region()
    for region in pins.values():
        covered += region
    obstruction = metal - covered
    nets = Nets(layout, cell)

    lines = [
        f"MACRO {source.name}",
        f"  CLASS {macro_class(source, kind)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {source.name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in source.ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction.upper()} ;"]
        if port.name in USE:
            lines += [f"    USE {USE[port.name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += ["    USE SIGNAL ;"]
            lines += antenna_lines(nets, gds_path, source, port, labels[port.name])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect_line(box) for box in rectangles(pins[port.name], dbu)]
        lines += ["    END", f"  END {port.name}"]
    jumpers = kdb.Region(cell.begin_shapes_rec(layer(layout, "Metal2")))
    if not obstruction.is_empty() or not jumpers.is_empty():
        lines += ["  OBS"]
        if not obstruction.is_empty():
            lines += ["      LAYER Metal1 ;"]
            lines += [rect_line(box) for box in rectangles(obstruction, dbu)]
        if not jumpers.is_empty():
            lines += ["      LAYER Metal2 ;"]
            lines += [rect_line(box) for box in rectangles(jumpers, dbu)]
        lines += ["  END"]
    lines += [f"END {source.name}", ""]
    return "\n".join(lines)


def library(header, template, macros):
    lines = header + [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {template.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
        f"END {template.site_name}",
        "",
    ]
    return "\n".join(lines + macros) + "END LIBRARY\n"

# ============================================================================
# lef.py        LEF abstract written from the drawn layout
# ============================================================================

import klayout.db as kdb

from pecan.layout import LAYERS


class LefError(Exception):
    pass


USE     = {"VDD": "POWER", "VSS": "GROUND"}
DRAWN   = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TIES    = {"1": "CORE TIEHIGH", "0": "CORE TIELOW"}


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


def macro(gds_path, source, site, kind):
    layout = kdb.Layout()
    layout.read(str(gds_path))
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
    pins = {}
    for shape in cell.shapes(layer(layout, "Metal1.text")).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        touched = pin_layer.interacting(kdb.Region(point))
        if touched.is_empty():
            raise LefError(f"{gds_path}: label {text.string} lies on no pin shape")
        pins[text.string] = pins.get(text.string, kdb.Region()) + touched

    directions = {port.name: port.direction for port in source.ports}
    if set(pins) != set(directions):
        raise LefError(f"{gds_path}: labels {sorted(pins)} differ from ports {sorted(directions)}")

    metal = kdb.Region(cell.begin_shapes_rec(layer(layout, "Metal1")))
    covered = kdb.Region()
    for region in pins.values():
        covered += region
    obstruction = metal - covered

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

# ============================================================================
# assembly.py        bench cells assembled from library cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h
import klayout.db as kdb

from pecan import cell
from pecan.layout import DBU, LAYERS, SUPPLY
from pecan.template import snap_up


class AssemblyError(Exception):
    pass


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
EPSILON = 1e-9


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    conns: dict           # leaf port -> net


@dataclass
class Plan:
    name:      str
    path:      Path
    module:    object
    ports:     list                                    # cell.Port, in module order
    instances: dict                                    # name -> Instance
    row:       list = field(default_factory=list)      # instance or physical cell names
    tracks:    dict = field(default_factory=dict)      # net -> Metal3 track


def load(cells_dir, name):
    """Hdl21 module of library-cell instances and its .row placement."""
    cells_dir = Path(cells_dir)
    path = cells_dir / f"{name}.py"
    if not path.exists():
        raise AssemblyError(f"{path}: Hdl21 module missing")
    try:
        source = cell.load_module(path, name)
    except cell.CellError as error:
        raise AssemblyError(str(error)) from None

    instances = {}
    for instance_name, instance in source.instances.items():
        leaf = instance.of
        if not isinstance(leaf, h.Module):
            raise AssemblyError(f"{path}: instance {instance_name} is not a library cell")
        conns = {port: signal.name for port, signal in instance.conns.items()}
        missing = set(leaf.ports) - set(conns)
        if missing:
            raise AssemblyError(f"{path}: {instance_name} leaves {sorted(missing)} unconnected")
        instances[instance_name] = Instance(instance_name, leaf.name, conns)
    if not instances:
        raise AssemblyError(f"{path}: {name} holds no library cell")

    ports = [cell.Port(port_name, cell.direction_of(port))
             for port_name, port in source.ports.items()]
    plan = Plan(name, path, source, ports, instances)
    read_row(cells_dir / f"{name}.row", plan)
    return plan


def read_row(path, plan):
    if not path.exists():
        raise AssemblyError(f"{path}: placement missing")
    nets = {net for instance in plan.instances.values() for net in instance.conns.values()}

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        keyword, values = words[0], words[1:]

        if keyword == "cells":
            if not values or not all(NAME.match(value) for value in values):
                raise AssemblyError(f"{where}: cells takes instance and cell names")
            plan.row.extend(values)
        elif keyword == "track":
            if len(values) != 2 or not values[1].isdigit():
                raise AssemblyError(f"{where}: track takes a net and a track number")
            net, track = values[0], int(values[1])
            if net not in nets or net in SUPPLY.values():
                raise AssemblyError(f"{where}: {net} is no signal net of {plan.name}")
            if net in plan.tracks:
                raise AssemblyError(f"{where}: a second track for {net}")
            plan.tracks[net] = track
        else:
            raise AssemblyError(f"{where}: unknown keyword {keyword!r}")

    if not plan.row:
        raise AssemblyError(f"{path}: no cells line")
    placed = [word for word in plan.row if word in plan.instances]
    doubled = sorted({word for word in placed if placed.count(word) > 1})
    unplaced = sorted(set(plan.instances) - set(placed))
    if doubled or unplaced:
        raise AssemblyError(f"{path}: instances placed twice {doubled}, not placed {unplaced}")


# ----------------------------------------------------------------------------
# Placement and access points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Access:
    net:      str
    instance: str
    pin:      str
    x:        float
    y:        float


@dataclass
class Placed:
    name: str             # instance, or the cell name of a physical cell
    cell: str
    x:    float


def place(plan, leaves):
    placed, x = [], 0.0
    for word in plan.row:
        if word in plan.instances:
            cell_name = plan.instances[word].cell
        elif word in leaves:
            cell_name = word
            if leaves[word].kind == "core":
                raise AssemblyError(f"{plan.path}: {word} has logic and needs an instance "
                                    "in the module")
        else:
            raise AssemblyError(f"{plan.path}: {word} is neither an instance of {plan.name} "
                                "nor a library cell")
        if cell_name not in leaves:
            raise AssemblyError(f"{plan.path}: {cell_name} is not a drawn library cell")
        placed.append(Placed(word, cell_name, round(x, 6)))
        x += leaves[cell_name].width
    return placed, round(x, 6)


def access_points(plan, placed, leaves):
    points = []
    for item in placed:
        if item.name not in plan.instances:
            continue
        drawn = leaves[item.cell]
        for pin, net in plan.instances[item.name].conns.items():
            if pin in SUPPLY.values():
                if net != pin:
                    raise AssemblyError(f"{plan.path}: {item.name}.{pin} joins {net}, "
                                        "but the rails join by abutment")
                continue
            if pin not in drawn.crossings:
                raise AssemblyError(f"{plan.path}: {item.cell} has no pin {pin}")
            x, y = drawn.crossings[pin]
            points.append(Access(net, item.name, pin, round(item.x + x, 6), y))

    columns = {}
    for point in points:
        other = columns.setdefault(round(point.x, 6), point)
        if other is not point:
            raise AssemblyError(f"{plan.path}: pins {other.instance}.{other.pin} and "
                                f"{point.instance}.{point.pin} share the column at "
                                f"x = {point.x:.3f} um")
    return points


# ----------------------------------------------------------------------------
# Routing on Metal2 columns and Metal3 tracks
# ----------------------------------------------------------------------------

@dataclass
class Route:
    net:    str
    track:  int
    y:      float
    metal3: object        # DBox
    metal2: list          # DBox, one a pin
    vias1:  list
    vias2:  list


def half_widths(rules, grid):
    via1 = rules["V1.a"] / 2
    via2 = rules["Vn.a"] / 2
    metal2 = snap_up(max(rules["Mn.a"] / 2, via1 + rules["Mn.c"], via2 + rules["Vn.c"]), grid)
    metal3 = snap_up(max(rules["Mn.a"] / 2, via2 + rules["Mn.c"]), grid)
    return via1, via2, metal2, metal3


def stretched(low, high, width, area, grid):
    """Extends a wire equally at both ends until it meets the least area."""
    need = snap_up(area / width, 2 * grid)
    if high - low >= need - EPSILON:
        return low, high
    grow = snap_up((need - (high - low)) / 2, grid)
    return round(low - grow, 6), round(high + grow, 6)


def column_wire(x, y_pin, y_track, rules, grid):
    via1, via2, half, _ = half_widths(rules, grid)
    low = min(y_pin, y_track) - max(via1 + rules["M2.c1"], via2 + rules["Vn.c1"])
    high = max(y_pin, y_track) + max(via1 + rules["M2.c1"], via2 + rules["Vn.c1"])
    low, high = stretched(round(low, 6), round(high, 6), 2 * half, rules["Mn.d"], grid)
    return kdb.DBox(x - half, low, x + half, high)


def track_wire(xs, y, rules, grid):
    _, via2, _, half = half_widths(rules, grid)
    end = via2 + rules["M3.c1"]
    left, right = stretched(round(min(xs) - end, 6), round(max(xs) + end, 6), 2 * half,
                            rules["Mn.d"], grid)
    return kdb.DBox(left, y - half, right, y + half)


def spaced(box, others, space):
    return all(box.left - other.right >= space - EPSILON
               or other.left - box.right >= space - EPSILON
               or box.bottom - other.top >= space - EPSILON
               or other.bottom - box.top >= space - EPSILON
               for other in others)


def route(plan, points, obstacles, template, rules):
    """One Metal3 track a net, reached from each pin by a Metal2 column."""
    grid = template.grid
    space = rules["Mn.b"]
    via1, via2, _, _ = half_widths(rules, grid)
    by_net = {}
    for point in points:
        by_net.setdefault(point.net, []).append(point)

    routes, metal2_used, metal3_used = [], list(obstacles), []
    order = sorted(by_net, key=lambda net: (net not in plan.tracks,
                                            min(point.x for point in by_net[net]), net))
    for net in order:
        pins = by_net[net]
        if net in plan.tracks:
            if not template.first_track <= plan.tracks[net] <= template.last_track:
                raise AssemblyError(f"{plan.path}: track {plan.tracks[net]} of {net} is "
                                    f"outside {template.first_track} to {template.last_track}")
            candidates = [plan.tracks[net]]
        else:
            tracks = range(template.first_track, template.last_track + 1)
            candidates = sorted(tracks, key=lambda track: (
                sum(abs(template.track_y(track) - pin.y) for pin in pins), track))

        chosen = None
        for track in candidates:
            y = template.track_y(track)
            metal3 = track_wire([pin.x for pin in pins], y, rules, grid)
            metal2 = [column_wire(pin.x, pin.y, y, rules, grid) for pin in pins]
            if spaced(metal3, metal3_used, space) \
                    and all(spaced(wire, metal2_used, space) for wire in metal2):
                chosen = (track, y, metal3, metal2)
                break
        if chosen is None:
            raise AssemblyError(f"{plan.path}: net {net} finds no free Metal3 track "
                                "reached by clear Metal2 columns")

        track, y, metal3, metal2 = chosen
        metal3_used.append(metal3)
        metal2_used.extend(metal2)
        vias1 = [kdb.DBox(pin.x - via1, pin.y - via1, pin.x + via1, pin.y + via1)
                 for pin in pins]
        vias2 = [kdb.DBox(pin.x - via2, y - via2, pin.x + via2, y + via2) for pin in pins]
        routes.append(Route(net, track, y, metal3, metal2, vias1, vias2))
    return routes


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Assembled:
    name:   str
    width:  float
    sites:  int
    layout: object
    placed: list
    routes: list
    kind:   str = "bench"


def draw(plan, leaves, template, rules):
    placed, width = place(plan, leaves)
    points = access_points(plan, placed, leaves)

    obstacles = [kdb.DBox(item.x + box.left, box.bottom, item.x + box.right, box.top)
                 for item in placed for box in leaves[item.cell].metal2]
    routes = route(plan, points, obstacles, template, rules)

    signals = {port.name for port in plan.ports} - set(SUPPLY.values())
    routed = {item.net for item in routes}
    if signals - routed:
        raise AssemblyError(f"{plan.path}: ports {sorted(signals - routed)} reach no "
                            "library cell pin")

    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(plan.name)
    index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    # Library cells
    copies = {}
    for item in placed:
        if item.cell not in copies:
            copy = layout.create_cell(item.cell)
            copy.copy_tree(leaves[item.cell].layout.cell(item.cell))
            copies[item.cell] = copy
        top.insert(kdb.DCellInstArray(copies[item.cell].cell_index(), kdb.DTrans(item.x, 0)))
    top.shapes(index["prBoundary"]).insert(kdb.DBox(0, 0, width, template.height))

    # Wires and vias
    for item in routes:
        top.shapes(index["Metal3"]).insert(item.metal3)
        for box in item.metal2:
            top.shapes(index["Metal2"]).insert(box)
        for box in item.vias1:
            top.shapes(index["Via1"]).insert(box)
        for box in item.vias2:
            top.shapes(index["Via2"]).insert(box)

    # Port pins and net labels
    for item in routes:
        centre = item.metal3.center()
        if item.net in signals:
            top.shapes(index["Metal3.pin"]).insert(item.metal3)
        top.shapes(index["Metal3.text"]).insert(kdb.DText(item.net, kdb.DTrans(centre.x,
                                                                             centre.y)))

    # Supply pins on the rails
    half = template.rail_width / 2
    for net, y in (("VSS", 0.0), ("VDD", template.height)):
        rail = kdb.DBox(0, y - half, width, y + half)
        top.shapes(index["Metal1"]).insert(rail)
        top.shapes(index["Metal1.pin"]).insert(rail)
        top.shapes(index["Metal1.text"]).insert(kdb.DText(net, kdb.DTrans(width / 2, y)))

    sites = int(round(width / template.site_width))
    return Assembled(plan.name, width, sites, layout, placed, routes)

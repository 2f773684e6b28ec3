# ============================================================================
# layout.py        stick compaction and drawing with klayout.db
# ============================================================================

import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from pecan.template import on_grid, snap_down, snap_up


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "pSD":         (14, 0),
    "DigiBnd":     (16, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

SUPPLY = {"pmos": "VDD", "nmos": "VSS"}
DBU = 0.001


@dataclass
class Drawn:
    name:      str
    width:     float
    sites:     int
    layout:    object
    metal:     dict = field(default_factory=dict)     # net -> list of boxes
    crossings: dict = field(default_factory=dict)     # net -> (x, y)
    columns:   list = field(default_factory=list)     # column centres
    metal2:    list = field(default_factory=list)     # jumper boxes
    kind:      str = "core"                           # core, tap or fill


# ----------------------------------------------------------------------------
# Gate to device matching
# ----------------------------------------------------------------------------

def neighbour_net(stick, column, band, step):
    entry = stick.columns[column.index - 1 + step].band(band)
    return entry.net


def match(stick, source, template, rules):
    """Map (column index, band) of every gate to one device."""
    matched = {}
    uses = defaultdict(int)

    for column in stick.columns:
        if column.kind != "gate":
            continue
        for band in ("pmos", "nmos"):
            gate = column.band(band).net
            sides = {neighbour_net(stick, column, band, -1), neighbour_net(stick, column, band, +1)}
            found = [device for device in source.devices
                     if device.kind == band and device.gate == gate and device.diffusion() == sides]
            where = f"{stick.name} column {column.index} {band} gate {gate} between {sorted(sides)}"
            if not found:
                raise LayoutError(f"{where}: no {band} device of the Hdl21 module matches")
            if len(found) > 1:
                names = ", ".join(device.name for device in found)
                raise LayoutError(f"{where}: matches more than one device ({names})")
            device = found[0]
            matched[(column.index, band)] = device
            uses[device.name] += 1

    for device in source.devices:
        if uses[device.name] != device.fingers:
            raise LayoutError(f"{stick.name}: device {device.name} has {device.fingers} "
                              f"finger(s) but {uses[device.name]} stick gate(s)")
        check_device(device, template, rules, stick.name)
    return matched


def check_device(device, template, rules, cell):
    band_width = (template.pmos_top - template.pmos_bottom if device.kind == "pmos"
                  else template.nmos_top - template.nmos_bottom)
    where = f"{cell}: device {device.name}"
    if device.length < rules["Gat.a3"] - 1e-9:
        raise LayoutError(f"{where}: length {device.length} is below Gat.a3")
    if device.finger_width > band_width + 1e-9:
        raise LayoutError(f"{where}: finger width {device.finger_width} exceeds the "
                          f"{device.kind.upper()} band ({band_width:.2f})")
    if device.finger_width < rules["Act.a"] - 1e-9:
        raise LayoutError(f"{where}: finger width {device.finger_width} is below Act.a")
    if not on_grid(device.finger_width, template.grid):
        raise LayoutError(f"{where}: finger width {device.finger_width} is off grid")
    if device.bulk != SUPPLY[device.kind]:
        raise LayoutError(f"{where}: body on {device.bulk}, the row ties it to "
                          f"{SUPPLY[device.kind]}")


# ----------------------------------------------------------------------------
# Column placement
# ----------------------------------------------------------------------------

def gate_pad(rules, grid):
    side = max(rules["Cnt.a"] + 2 * rules["Cnt.d"],
               rules["Cnt.a"] + 2 * rules["M1.c1"],
               rules["V1.a"] + 2 * rules["V1.c1"],
               math.sqrt(rules["M1.d"]))
    return snap_up(side, 2 * grid)


def tie_width(rules, grid):
    width = max(rules["Cnt.a"] + 2 * rules["Cnt.c.digibnd"],
                rules["Cnt.a"] + 2 * (rules["Cnt.g1"] - rules["pSD.d1"]),
                rules["Cnt.a"] + 2 * (rules["Cnt.g2"] - rules["pSD.c1"]))
    return snap_up(width, 2 * grid)


@dataclass(frozen=True)
class SplitGate:
    offset:    float      # head centre from the column centre
    head:      float      # poly head side
    nmos_line: float      # top end of the NMOS half
    pmos_line: float      # bottom end of the PMOS half
    nmos_head: tuple      # (bottom, top)
    pmos_head: tuple


def split_gate(template, rules, where="split gate"):
    """Heads of a split gate: NMOS half contacted left, PMOS half right."""
    t = template
    head = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    pad = gate_pad(rules, t.grid)
    nmos_line = round(t.nmos_top + rules["Gat.c"], 6)
    pmos_line = round(t.pmos_bottom - rules["Gat.c"], 6)
    nmos_top = round(pmos_line - rules["Gat.b"], 6)
    pmos_bottom = round(nmos_line + rules["Gat.b"], 6)
    nmos_head = (round(nmos_top - head, 6), nmos_top)
    pmos_head = (pmos_bottom, round(pmos_bottom + head, 6))

    # Each head keeps clear of the diffusion and joins its own half
    clear = (nmos_head[0] + rules["Cnt.d"] - t.nmos_top >= rules["Cnt.e"] - 1e-9
             and t.pmos_bottom - pmos_head[1] + rules["Cnt.d"] >= rules["Cnt.e"] - 1e-9
             and nmos_head[0] - t.nmos_top >= rules["Gat.d"] - 1e-9
             and t.pmos_bottom - pmos_head[1] >= rules["Gat.d"] - 1e-9)
    if not clear:
        raise LayoutError(f"{where}: halves would overlap; the channel between "
                          f"{t.nmos_top} and {t.pmos_bottom} holds no two contacted "
                          f"heads {rules['Gat.b']} um apart")
    if nmos_head[0] > nmos_line + 1e-9 or pmos_head[1] < pmos_line - 1e-9:
        raise LayoutError(f"{where}: with Gat.b {rules['Gat.b']} um the heads leave "
                          "the ends of their halves")
    offset = snap_up(max(head + rules["Gat.b"], pad + rules["M1.b"]) / 2, t.grid)
    return SplitGate(offset, head, nmos_line, pmos_line, nmos_head, pmos_head)


def gate_length(stick, matched, column):
    lengths = {matched[(column.index, band)].length for band in ("pmos", "nmos")}
    if len(lengths) != 1:
        raise LayoutError(f"{stick.name} column {column.index}: one poly line carries "
                          f"two gate lengths {sorted(lengths)}")
    return lengths.pop()


def pair_distance(left, right, left_length, right_length, rules, pad):
    """Least centre distance of two neighbouring band entries."""
    kinds = (left.kind, right.kind)
    contact_half = rules["Cnt.a"] / 2
    if kinds in (("contact", "gate"), ("gate", "contact")):
        length = left_length if left.kind == "gate" else right_length
        return max(length / 2 + rules["Cnt.f"] + contact_half,
                   pad / 2 + rules["M1.b"] + contact_half)
    if kinds in (("gap", "gate"), ("gate", "gap")):
        length = left_length if left.kind == "gate" else right_length
        return length / 2 + rules["Gat.b1"] / 2
    if kinds in (("contact", "break"), ("break", "contact")):
        return contact_half + rules["Cnt.c"] + rules["Act.b"] / 2
    if kinds == ("break", "break"):
        raise LayoutError("two breaks side by side")
    raise LayoutError(f"no spacing rule for {kinds[0]} beside {kinds[1]}")


def stepped_distance(heights, position, rules, lengths, columns, band):
    """Least pitch of a contact beside a narrower gate, whose diffusion steps
    down Gat.d beyond the poly and Cnt.c before the contact."""
    pair = [(position - 1, position), (position, position - 1)]
    for gate, contact in pair:
        if columns[gate].band(band).kind == "gate" and columns[contact].band(band).kind == "contact" \
                and heights[gate] < heights[contact]:
            return (lengths[columns[gate].index] / 2 + rules["Gat.d"] + rules["Cnt.c"]
                    + rules["Cnt.a"] / 2)
    return 0.0


def edge_distance(entry, length, rules, template):
    """Least distance from a side edge to an outermost column centre."""
    if entry.kind == "contact":
        return max(rules["Cnt.a"] / 2 + rules["Cnt.c"] + template.activ_margin,
                   rules["Cnt.a"] / 2 + template.metal_margin)
    if entry.kind == "break":
        return 0.0
    if entry.kind == "gate":
        return length / 2 + template.gate_margin
    raise LayoutError(f"a {entry.kind} cannot stand at a side edge")


def channel_columns(stick, template):
    """Diffusion columns whose Metal1 crosses or enters the channel."""
    crossing = set()
    for column in stick.columns:
        if column.kind == "diffusion" and column.pmos.kind == column.nmos.kind == "contact" \
                and joined_in_column(stick, column, template):
            crossing.add(column.index)
    for wire in stick.wires:
        for end in (wire.first, wire.last):
            column = stick.columns[end - 1]
            if column.kind != "diffusion":
                continue
            bands = {band for band in ("pmos", "nmos")
                     if column.band(band).kind == "contact" and column.band(band).net == wire.net}
            above = wire.track >= template.channel_track
            below = wire.track <= template.channel_track
            if ("pmos" in bands and below) or ("nmos" in bands and above) or not bands:
                crossing.add(column.index)
    return crossing


def joined_in_column(stick, column, template):
    """A column's two contacts of one signal net meet through the channel,
    unless a jumper joins them or another net's wire runs along the channel
    track over the column. The net then closes through wires elsewhere."""
    net = column.pmos.net
    if net != column.nmos.net or net in SUPPLY.values() or stick.jumped(net, column.index):
        return False
    return not any(wire.track == template.channel_track and wire.net != net
                   and wire.first < column.index < wire.last for wire in stick.wires)


def reaches(column, length, rules, template):
    """Poly and Metal1 reach of a gate column into the channel, each side."""
    pad = gate_pad(rules, template.grid)
    if column.split:
        split = split_gate(template, rules)
        return split.offset + split.head / 2, split.offset + pad / 2
    return length / 2, pad / 2


def place(stick, matched, template, rules):
    grid = template.grid
    pad = gate_pad(rules, grid)
    columns = stick.columns
    crossing = channel_columns(stick, template)
    strip = strip_half(rules)

    if not columns:
        return [], round(stick.sites * template.site_width, 6)

    if any(column.kind == "tie" for column in columns):
        if len(columns) != 1:
            raise LayoutError(f"{stick.name}: a tie column stands alone in its cell")
        half = tie_width(rules, grid) / 2 + rules["pSD.d1"] + rules["pSD.a"]
        width = cell_width(stick, 2 * half, template)
        return [round(width / 2, 6)], width

    lengths = {column.index: gate_length(stick, matched, column)
               for column in columns if column.kind == "gate"}
    heights = {band: band_heights(stick, matched, band)[1] for band in ("pmos", "nmos")}

    centres = []
    for position, column in enumerate(columns):
        length = lengths.get(column.index, 0.0)
        if position == 0:
            x = max(edge_distance(column.band(band), length, rules, template)
                    for band in ("pmos", "nmos"))
        else:
            previous = columns[position - 1]
            step = max(pair_distance(previous.band(band), column.band(band),
                                     lengths.get(previous.index, 0.0), length, rules, pad)
                       for band in ("pmos", "nmos"))
            step = max([step] + [stepped_distance(heights[band], position, rules, lengths,
                                                  columns, band) for band in ("pmos", "nmos")])
            x = centres[-1] + step
        if column.kind == "gate":
            x = max(x, length / 2 + template.gate_margin)
            poly, metal = reaches(column, length, rules, template)
            gates = [k for k in range(position) if columns[k].kind == "gate"]
            if gates:
                k = gates[-1]
                other_poly, other_metal = reaches(columns[k], lengths[columns[k].index],
                                                  rules, template)
                x = max(x, centres[k] + poly + other_poly + rules["Gat.b"],
                        centres[k] + metal + other_metal + rules["M1.b"])
            if position > 0 and columns[position - 1].index in crossing:
                x = max(x, centres[-1] + metal + rules["M1.b"] + strip)

        elif position > 0 and column.index in crossing and columns[position - 1].kind == "gate":
            previous = columns[position - 1]
            _, metal = reaches(previous, lengths[previous.index], rules, template)
            x = max(x, centres[-1] + metal + rules["M1.b"] + strip)
        centres.append(snap_up(x, grid))

    last = columns[-1]
    needed = centres[-1] + max(edge_distance(last.band(band), lengths.get(last.index, 0.0),
                                             rules, template) for band in ("pmos", "nmos"))
    for column, x in zip(columns, centres):
        if column.kind == "gate":
            needed = max(needed, x + lengths[column.index] / 2 + template.gate_margin)

    width = cell_width(stick, needed, template)
    shift = snap_down((width - needed) / 2, grid)
    return [round(x + shift, 6) for x in centres], round(width, 6)


def cell_width(stick, needed, template):
    """Whole sites around the drawing, or the diagram's fixed count."""
    sites = math.ceil(round(needed / template.site_width, 6))
    if stick.sites is not None:
        if sites > stick.sites:
            raise LayoutError(f"{stick.name}: its columns need {sites} sites, "
                              f"the diagram gives {stick.sites}")
        sites = stick.sites
    return round(sites * template.site_width, 6)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.metal = defaultdict(list)
        self.rails = []

    def box(self, layer, x1, y1, x2, y2):
        box = kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def wire(self, net, x1, y1, x2, y2):
        self.metal[net].append(self.box("Metal1", x1, y1, x2, y2))

    def text(self, layer, label, x, y):
        self.cell.shapes(self.index[layer]).insert(kdb.DText(label, kdb.DTrans(x, y)))


def strip_half(rules):
    return max(rules["Cnt.a"] / 2 + rules["M1.c"], rules["M1.a"] / 2)


def contact_rows(low, high, rules, grid, enclosure):
    size, space = rules["Cnt.a"], rules["Cnt.b"]
    span = high - low - 2 * enclosure
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        raise LayoutError(f"diffusion {high - low:.3f} um tall holds no contact")
    total = count * size + (count - 1) * space
    start = snap_down(low + enclosure + (span - total) / 2, grid)
    return [round(start + k * (size + space), 6) for k in range(count)]


def draw_template(canvas, width, template, rules, full_psd=True):
    t = template
    height = t.height
    rail = t.rail_width / 2
    grow = t.marker_grow
    contact = rules["Cnt.a"] / 2

    canvas.box("prBoundary", 0, 0, width, height)
    canvas.box("ThickGateOx", -grow, -grow, width + grow, height + grow)
    canvas.box("DigiBnd", -grow, -grow, width + grow, height + grow)
    canvas.box("NWell", -t.nwell_side, t.nwell_bottom, width + t.nwell_side, t.nwell_top)

    # Rails and tie stripes
    canvas.wire("VSS", 0, -rail, width, rail)
    canvas.wire("VDD", 0, height - rail, width, height + rail)
    canvas.rails = [canvas.metal["VSS"][0], canvas.metal["VDD"][0]]
    canvas.box("Activ", 0, -t.stripe_half, width, t.stripe_half)
    canvas.box("Activ", 0, height - t.stripe_half, width, height + t.stripe_half)
    canvas.box("pSD", -rules["pSD.c1"], -t.stripe_psd_half,
               width + rules["pSD.c1"], t.stripe_psd_half)
    sites = int(round(width / t.site_width))
    for site in range(sites):
        x = t.column_x(site)
        for y in (0.0, height):
            canvas.box("Cont", x - contact, y - contact, x + contact, y + contact)

    if full_psd:
        canvas.box("pSD", 0, t.nwell_bottom, width, t.psd_top)


def band_span(template, band, width):
    if band == "pmos":
        return template.pmos_bottom, round(template.pmos_bottom + width, 6)
    return round(template.nmos_top - width, 6), template.nmos_top


def passing_wires(stick, centres, template, rules):
    """Metal1 bands that other nets' wires keep clear in each contact column."""
    strip = strip_half(rules)
    half = rules["M1.a"] / 2
    space = rules["M1.b"]
    passing = defaultdict(list)
    for wire in stick.wires:
        y = template.track_y(wire.track)
        band = "pmos" if y > template.channel_y else "nmos"
        piece = track_piece(wire, stick, centres, template, rules)
        left, right = piece.left, piece.right
        for position, column in enumerate(stick.columns):
            entry = column.band(band)
            x = centres[position]
            if entry.kind != "contact" or entry.net == wire.net or y == template.channel_y:
                continue
            if x + strip > left - space and x - strip < right + space:
                passing[(position, band)].append((y - half - space, y + half + space))

    # Split heads sit closer than M1.b to the band edge
    pad = gate_pad(rules, template.grid)
    for index, column in enumerate(stick.columns):
        if not column.split:
            continue
        split = split_gate(template, rules)
        for band, head_x, (low, high) in (
                ("nmos", centres[index] - split.offset, split.nmos_head),
                ("pmos", centres[index] + split.offset, split.pmos_head)):
            middle = (low + high) / 2
            for position, other in enumerate(stick.columns):
                entry = other.band(band)
                x = centres[position]
                if entry.kind != "contact" or entry.net == column.band(band).net:
                    continue
                if abs(x - head_x) < pad / 2 + strip + space:
                    passing[(position, band)].append((middle - pad / 2 - space,
                                                      middle + pad / 2 + space))
    return passing


def clear_rows(rows, band, keep_out, rules, where):
    """Contact rows left on the rail side of every passing wire."""
    enclosure, size = rules["M1.c1"], rules["Cnt.a"]
    kept = list(rows)
    for low, high in keep_out:
        blocked = [y for y in kept if y - enclosure < high and y + size + enclosure > low]
        if not blocked:
            continue
        if band == "pmos":
            kept = [y for y in kept if y > max(blocked)]
        else:
            kept = [y for y in kept if y < min(blocked)]
    if not kept:
        raise LayoutError(f"{where}: wires across the {band} band leave no contact")
    return kept


def band_heights(stick, matched, band):
    """Diffusion runs between breaks, and the height of every column in them:
    a gate's finger width, or the taller of the gates beside a contact or gap."""
    entries = [column.band(band) for column in stick.columns]
    runs, current = [], []
    for position, entry in enumerate(entries):
        if entry.kind == "break":
            if current:
                runs.append(current)
            current = []
        else:
            current.append(position)
    if current:
        runs.append(current)

    heights = {}
    for run in runs:
        for position in run:
            if entries[position].kind == "gate":
                heights[position] = matched[(stick.columns[position].index, band)].finger_width
        for position in run:
            if position not in heights:
                near = [heights[p] for p in (position - 1, position + 1)
                        if p in heights and p in run]
                heights[position] = max(near)
    return runs, heights


def draw_devices(canvas, stick, matched, centres, template, rules):
    contact = rules["Cnt.a"] / 2
    strips = {}
    passing = passing_wires(stick, centres, template, rules)

    for band in ("pmos", "nmos"):
        entries = [column.band(band) for column in stick.columns]
        runs, heights = band_heights(stick, matched, band)

        # A narrower gate's diffusion steps down Gat.d beyond its poly
        def edge(left_position, right_position):
            for gate, other, side in ((left_position, right_position, +1),
                                      (right_position, left_position, -1)):
                if entries[gate].kind == "gate":
                    length = matched[(stick.columns[gate].index, band)].length
                    reach = length / 2 + (rules["Gat.d"] if heights[gate] < heights[other] else 0.0)
                    return round(centres[gate] + side * reach, 6)
            return (centres[left_position] + centres[right_position]) / 2

        for run in runs:
            for order, position in enumerate(run):
                x = centres[position]
                left = (x - contact - rules["Cnt.c"] if order == 0
                        else edge(run[order - 1], position))
                right = (x + contact + rules["Cnt.c"] if order == len(run) - 1
                         else edge(position, run[order + 1]))
                low, high = band_span(template, band, heights[position])
                canvas.box("Activ", left, low, right, high)

                entry = entries[position]
                if entry.kind == "contact":
                    rows = contact_rows(low, high, rules, template.grid, rules["Cnt.c"])
                    rows = clear_rows(rows, band, passing.get((position, band), []), rules,
                                      f"{stick.name} column {stick.columns[position].index}")
                    for y in rows:
                        canvas.box("Cont", x - contact, y, x + contact, y + rules["Cnt.a"])
                    strips[(position, band)] = (entry.net, rows[0] - rules["M1.c1"],
                                                rows[-1] + rules["Cnt.a"] + rules["M1.c1"])

    # Contact strips, rail straps and joined drains
    half = strip_half(rules)
    for position, column in enumerate(stick.columns):
        x = centres[position]
        upper = strips.get((position, "pmos"))
        lower = strips.get((position, "nmos"))
        if upper and lower and joined_in_column(stick, column, template):
            canvas.wire(upper[0], x - half, lower[1], x + half, upper[2])
            continue
        for band, strip in (("pmos", upper), ("nmos", lower)):
            if not strip:
                continue
            net, low, high = strip
            if net in SUPPLY.values() and net != SUPPLY[band]:
                raise LayoutError(f"{stick.name} column {column.index}: {net} in the "
                                  f"{band} band has no rail to reach")
            if net == "VDD":
                high = template.height
            if net == "VSS":
                low = 0.0
            canvas.wire(net, x - half, low, x + half, high)

    # Gates with their channel contacts
    pad = gate_pad(rules, template.grid)
    for position, column in enumerate(stick.columns):
        if column.kind != "gate":
            continue
        x = centres[position]
        upper = matched[(column.index, "pmos")]
        lower = matched[(column.index, "nmos")]
        length = upper.length
        bottom = template.nmos_top - lower.finger_width - rules["Gat.c"]
        top = template.pmos_bottom + upper.finger_width + rules["Gat.c"]

        if not column.split:
            canvas.box("GatPoly", x - length / 2, bottom, x + length / 2, top)
            y = template.channel_y
            canvas.box("Cont", x - contact, y - contact, x + contact, y + contact)
            canvas.wire(column.pmos.net, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            continue

        # Split halves, each with a head beside the column
        split = split_gate(template, rules, f"{stick.name} column {column.index}")
        halves = (("nmos", bottom, split.nmos_line, x - split.offset, split.nmos_head),
                  ("pmos", split.pmos_line, top, x + split.offset, split.pmos_head))
        for band, low, high, head_x, (head_low, head_high) in halves:
            canvas.box("GatPoly", x - length / 2, low, x + length / 2, high)
            canvas.box("GatPoly", head_x - split.head / 2, head_low,
                       head_x + split.head / 2, head_high)
            y = round((head_low + head_high) / 2, 6)
            canvas.box("Cont", head_x - contact, y - contact, head_x + contact, y + contact)
            canvas.wire(column.band(band).net, head_x - pad / 2, y - pad / 2,
                        head_x + pad / 2, y + pad / 2)


def draw_ties(canvas, stick, centres, width, template, rules):
    t = template
    x = centres[0]
    half = tie_width(rules, t.grid) / 2
    contact = rules["Cnt.a"] / 2
    enclosure = rules["Cnt.c.digibnd"]

    # n+ tie to the VDD stripe
    canvas.box("Activ", x - half, t.pmos_bottom, x + half, t.height)
    rows = contact_rows(t.pmos_bottom, t.pmos_top, rules, t.grid, enclosure)
    for y in rows:
        canvas.box("Cont", x - contact, y, x + contact, y + rules["Cnt.a"])
    canvas.wire("VDD", x - contact, rows[0] - rules["M1.c1"], x + contact, t.height)
    gap = rules["pSD.d1"]
    canvas.box("pSD", 0, t.nwell_bottom, x - half - gap, t.psd_top)
    canvas.box("pSD", x + half + gap, t.nwell_bottom, width, t.psd_top)

    # p+ tie to the VSS stripe
    canvas.box("Activ", x - half, 0, x + half, t.nmos_top)
    rows = contact_rows(t.nmos_bottom, t.nmos_top, rules, t.grid, enclosure)
    for y in rows:
        canvas.box("Cont", x - contact, y, x + contact, y + rules["Cnt.a"])
    canvas.wire("VSS", x - contact, 0, x + contact, rows[-1] + rules["Cnt.a"] + rules["M1.c1"])
    grow = rules["pSD.c1"]
    canvas.box("pSD", x - half - grow, 0, x + half + grow, t.nmos_top + grow)


# ----------------------------------------------------------------------------
# Metal1 wires
# ----------------------------------------------------------------------------

def end_x(column, net, x, template, rules):
    """Where a wire meets a column: the head of a split gate's half."""
    if not column.split:
        return x
    offset = split_gate(template, rules).offset
    return x - offset if column.nmos.net == net else x + offset


def track_piece(wire, stick, centres, template, rules):
    """Metal1 of a wire on its track, from end column to end column."""
    strip = strip_half(rules)
    half = rules["M1.a"] / 2
    y = template.track_y(wire.track)
    first, last = (end_x(stick.columns[end - 1], wire.net, centres[end - 1], template, rules)
                   for end in (wire.first, wire.last))
    return kdb.DBox(first - strip, y - half, last + strip, y + half)


def draw_wires(canvas, stick, centres, template, rules):
    strip = strip_half(rules)
    half = rules["M1.a"] / 2
    pad = gate_pad(rules, template.grid)

    # Track pieces of every wire, so that no stub blocks a wire drawn later
    planned = [track_piece(wire, stick, centres, template, rules) for wire in stick.wires]
    tracks = defaultdict(list)
    for wire, piece in zip(stick.wires, planned):
        tracks[wire.net].append(piece)

    loose = []
    for wire, piece in zip(stick.wires, planned):
        where = f"{stick.name}: wire {wire.net} on track {wire.track}"
        y = template.track_y(wire.track)
        ends = (round(piece.left + strip, 6), round(piece.right - strip, 6))
        pieces = [piece]

        # Stubs from each end column's own metal to the track
        for end, x in zip((wire.first, wire.last), ends):
            jumped = stick.jumped(wire.net, end)
            # Column metal only: a passing wire of the net is no place to end
            own = [box for box in canvas.metal[wire.net]
                   if box.left - 1e-9 <= x <= box.right + 1e-9 and box.width() <= pad + 1e-9
                   and (not jumped or same_side(box, y, template.channel_y))]
            if not own and not jumped:
                raise LayoutError(f"{where}: column {end} has no {wire.net} metal to join")
            if any(box.bottom <= y <= box.top for box in own):
                continue
            if not own:
                loose.append((wire, end))
                continue
            nearest = min(own, key=lambda box: min(abs(box.bottom - y), abs(box.top - y)))
            edge = nearest.top if nearest.top < y else nearest.bottom

            # A stub as wide as a gate pad leaves no notch beside the track
            left = min(x - strip, max(nearest.left, x - pad / 2))
            right = max(x + strip, min(nearest.right, x + pad / 2))
            stub = kdb.DBox(left, min(edge, y - half), right, max(edge, y + half))

            # At a jumped column the Metal2 lands on the track if the strip is out of reach
            if jumped and (crossed_net(stub, wire.net, canvas.metal, rules["M1.b"])
                           or crossed_net(stub, wire.net, tracks, rules["M1.b"])):
                loose.append((wire, end))
                continue
            pieces.append(stub)

        for piece in pieces:
            other = crossed_net(piece, wire.net, canvas.metal, rules["M1.b"])
            if other:
                raise LayoutError(f"{where}: comes closer than M1.b to {other}")
        if not notch_free(pieces, wire.net, canvas.metal, rules["M1.b"]):
            raise LayoutError(f"{where}: leaves a notch under M1.b in its own net")
        for piece in pieces:
            canvas.wire(wire.net, piece.left, piece.bottom, piece.right, piece.top)
    return loose


def same_side(box, y, channel_y):
    """Box lies wholly on the side of the channel track that y is on."""
    if y > channel_y:
        return box.bottom >= channel_y
    if y < channel_y:
        return box.top <= channel_y
    return False


# ----------------------------------------------------------------------------
# Metal2 jumpers
# ----------------------------------------------------------------------------

def landing_boxes(x, y, rules):
    """Metal1 Via1 landings, long side across and along the track."""
    via = rules["V1.a"] / 2
    for half_x, half_y in ((via + rules["V1.c1"], via + rules["V1.c"]),
                           (via + rules["V1.c"], via + rules["V1.c1"])):
        yield kdb.DBox(x - half_x, y - half_y, x + half_x, y + half_y)


def reach_on_track(canvas, net, x, y, rules, template, width):
    """Via1 landing at (x, y), joined to the net's metal on that track within a site."""
    boxes = [box for box in canvas.metal[net] if box.bottom <= y <= box.top]

    # Bridges over a gap to the net's own metal only once no plain landing fits
    for bridge in (False, True):
        for landing in landing_boxes(x, y, rules):
            for box in sorted(boxes, key=lambda box: (gap_to(box, x), abs(x - box.center().x))):
                if gap_to(box, x) > template.site_width + 1e-9:
                    break
                for shapes in joins(landing, box, x, canvas.metal[net], rules, template.grid):
                    if bridge:
                        shapes = bridged(shapes, canvas.metal[net], rules["M1.b"])
                    inside = all(shape.left >= template.metal_margin - 1e-9
                                 and shape.right <= width - template.metal_margin + 1e-9
                                 for shape in shapes)
                    if inside and not any(crossed_net(shape, net, canvas.metal, rules["M1.b"])
                                          for shape in shapes) \
                            and notch_free(shapes, net, canvas.metal, rules["M1.b"]):
                        return shapes
    return None


def bridged(shapes, own, spacing):
    """Shapes stretched along the track over any gap under spacing to the
    net's own metal beside them, which would otherwise be a notch."""
    stretched = []
    for shape in shapes:
        left, right = shape.left, shape.right
        for box in own:
            if box.top < shape.bottom or box.bottom > shape.top:
                continue
            if 0 < shape.left - box.right < spacing:
                left = min(left, box.right)
            if 0 < box.left - shape.right < spacing:
                right = max(right, box.left)
        stretched.append(kdb.DBox(left, shape.bottom, right, shape.top))
    return stretched


def joins(landing, box, x, own, rules, grid):
    """Landing and bar to box as one piece, stretched along the track to the
    least area."""
    if box.width() < landing.width() and not (landing.left <= box.left and box.right <= landing.right):
        # A strip only partly under the landing would leave a neck under M1.a
        piece = kdb.DBox(min(landing.left, box.left), landing.bottom,
                         max(landing.right, box.right), landing.top)
    elif not landing.overlaps(box):
        piece = kdb.DBox(min(landing.left, box.center().x), landing.bottom,
                         max(landing.right, box.center().x), landing.top)
    else:
        piece = landing

    short = rules["M1.d"] - island_area([piece], own)
    if short <= 1e-9:
        yield [piece]
        return
    grow = snap_up(short / piece.height(), 2 * grid)
    for left, right in ((grow / 2, grow / 2), (grow, 0.0), (0.0, grow)):
        yield [kdb.DBox(piece.left - left, piece.bottom, piece.right + right, piece.top)]


def island_area(shapes, own):
    """Area of the Metal1 island that the new shapes join."""
    added = kdb.Region()
    for shape in shapes:
        added.insert(shape.to_itype(DBU))
    region = added.dup()
    for box in own:
        region.insert(box.to_itype(DBU))
    return region.merged().interacting(added).area() * DBU * DBU


def landings(canvas, net, x, heights, rules, template, width):
    """Landings on every track at x, each one clear of those before it."""
    found = []
    for y in heights:
        shapes = reach_on_track(canvas, net, x, y, rules, template, width)
        if not shapes:
            break
        found.append(shapes)
        canvas.metal[net].extend(shapes)
    for shapes in found:
        for shape in shapes:
            canvas.metal[net].remove(shape)
    return found if len(found) == len(heights) else None


def loose_ends(stick, loose):
    """Wire ends at jumped columns that no stub joined must meet a landing."""
    for wire, end in loose:
        if not any(jumper.net == wire.net and jumper.column == end and wire.track in jumper.tracks
                   for jumper in stick.jumpers):
            raise LayoutError(f"{stick.name}: wire {wire.net} on track {wire.track} ends at "
                              f"column {end} with neither a stub nor a jumper landing")


def gap_to(box, x):
    return max(box.left - x, x - box.right, 0.0)


def draw_jumpers(canvas, stick, centres, width, template, rules):
    t = template
    via = rules["V1.a"] / 2
    half = max(rules["Mn.a"] / 2, via + rules["Mn.c"])
    end = via + rules["M2.c1"]
    sites = int(round(width / t.site_width))
    drawn = []

    for jumper in stick.jumpers:
        where = f"{stick.name}: jumper {jumper.net} at column {jumper.column}"
        column = stick.columns[jumper.column - 1]
        wanted = end_x(column, jumper.net, centres[jumper.column - 1], t, rules)
        heights = [t.track_y(track) for track in jumper.tracks]
        low, high = heights[0], heights[-1]
        extra = max(0.0, rules["Mn.d"] / (2 * half) - (high - low + 2 * end)) / 2
        placed = None
        for x in sorted((t.column_x(site) for site in range(sites)), key=lambda x: abs(x - wanted)):
            line = kdb.DBox(x - half, low - end - extra, x + half, high + end + extra)
            if any(line.enlarged(rules["Mn.b"] - 1e-6, rules["Mn.b"] - 1e-6).overlaps(other)
                   for other in drawn):
                continue
            ends = landings(canvas, jumper.net, x, heights, rules, t, width)
            if ends:
                placed = (x, line, ends)
                break
        if not placed:
            tracks = ", ".join(str(track) for track in jumper.tracks)
            raise LayoutError(f"{where}: no vertical track reaches {jumper.net} Metal1 on "
                              f"tracks {tracks}")
        x, line, ends = placed
        for shapes in ends:
            for shape in shapes:
                canvas.wire(jumper.net, shape.left, shape.bottom, shape.right, shape.top)
        for y in heights:
            canvas.box("Via1", x - via, y - via, x + via, y + via)
        canvas.box("Metal2", line.left, line.bottom, line.right, line.top)
        drawn.append(line)
    return drawn


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def notch_free(shapes, net, metal, spacing):
    """New shapes leave no Metal1 gap or notch under spacing within the net."""
    own = kdb.Region()
    for box in metal[net] + list(shapes):
        own.insert(box.to_itype(DBU))
    added = kdb.Region()
    for box in shapes:
        added.insert(box.to_itype(DBU))
    limit = int(round(spacing / DBU))
    merged = own.merged()
    faults = merged.space_check(limit).edges() + merged.notch_check(limit).edges()
    return faults.interacting(added.sized(1)).is_empty()


def crossed_net(box, net, metal, spacing):
    """First other net whose Metal1 lies closer than spacing to box, measured
    corner to corner as the kit's deck does."""
    for other, boxes in metal.items():
        if other == net:
            continue
        for shape in boxes:
            if distance(box, shape) < spacing - 1e-6:
                return other
    return None


def distance(first, second):
    across = max(first.left - second.right, second.left - first.right, 0.0)
    along = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return math.hypot(across, along)


def draw_pins(canvas, stick, width, template, rules, metal2=()):
    t = template
    crossings = {}
    sites = int(round(width / t.site_width))
    reach = rules["V1.a"] / 2 + rules["Mn.c"] + rules["Mn.b"]

    for pin in stick.pins:
        y = t.track_y(pin.track)
        boxes = [box for box in canvas.metal[pin.net] if box.bottom <= y <= box.top]
        if not boxes:
            raise LayoutError(f"{stick.name}: pin {pin.net} on track {pin.track} covers "
                              "no crossing of a vertical and a horizontal track")

        # Crossings on the net's metal first, then one site along the track
        def preference(x):
            return min((round(gap_to(box, x), 6), abs(x - box.center().x), x) for box in boxes)

        # The router's Metal2 over the pin's Via1 must not meet a jumper
        def open_above(x):
            return not any(line.left < x < line.right and line.bottom - reach < y < line.top + reach
                           for line in metal2)

        columns = sorted((t.column_x(site) for site in range(sites)), key=preference)
        placed = None
        for x in filter(open_above, columns):
            shapes = reach_on_track(canvas, pin.net, x, y, rules, t, width)
            if shapes:
                placed = (x, shapes)
                break
        if not placed:
            raise LayoutError(f"{stick.name}: pin {pin.net} on track {pin.track} has no "
                              "crossing with room for a Via1 landing and Metal2 above it")
        x, shapes = placed
        for shape in shapes:
            canvas.wire(pin.net, shape.left, shape.bottom, shape.right, shape.top)
        crossings[pin.net] = (x, y)

    # Supply pins on the rails
    crossings["VSS"] = (t.column_x(0), 0.0)
    crossings["VDD"] = (t.column_x(0), t.height)

    for net, (x, y) in crossings.items():
        for box in canvas.metal[net]:
            canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
        canvas.text("Metal1.text", net, x, y)
    return crossings


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def cell_kind(stick):
    if not stick.columns:
        return "fill"
    if any(column.kind == "tie" for column in stick.columns):
        return "tap"
    return "core"


def draw(stick, source, template, rules):
    matched = match(stick, source, template, rules)
    centres, width = place(stick, matched, template, rules)

    canvas = Canvas(stick.name)
    metal2 = []
    kind = cell_kind(stick)
    draw_template(canvas, width, template, rules, full_psd=kind != "tap")
    if kind == "tap":
        draw_ties(canvas, stick, centres, width, template, rules)
    else:
        draw_devices(canvas, stick, matched, centres, template, rules)
        loose = draw_wires(canvas, stick, centres, template, rules)
        loose_ends(stick, loose)
        metal2 = draw_jumpers(canvas, stick, centres, width, template, rules)

    ports = {port.name for port in source.ports}
    pinned = {pin.net for pin in stick.pins} | set(SUPPLY.values())
    if ports != pinned:
        raise LayoutError(f"{stick.name}: stick pins {sorted(pinned)} differ from the "
                          f"module ports {sorted(ports)}")
    crossings = draw_pins(canvas, stick, width, template, rules, metal2)

    sites = int(round(width / template.site_width))
    return Drawn(stick.name, width, sites, canvas.layout, dict(canvas.metal), crossings,
                 centres, metal2, kind)

# ============================================================================
# speed.py        Liberty speed estimate against signoff's bench figures
# ============================================================================

import argparse
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pecan import grid, liberty, liberty_reader, ngspice
from pecan.liberty_reader import LibertyError


class SpeedError(Exception):
    pass


class Disagreement(Exception):
    def __init__(self, lines):
        super().__init__(lines[-1])
        self.lines = lines


INVERTER   = "pecan_hv_inv_1"
REGISTER   = "pecan_hv_dffr_1"
BUFFER     = "pecan_hv_buf_1"
RING       = "pecan_hv_ring11"
DIVIDER    = "pecan_hv_div2"
STAGES     = 11
RING_NETS  = tuple(f"n{stage}" for stage in range(1, STAGES + 1))

# Leaf pins on each bench net. Stage K drives n(K+1) from nK, stage 11 closes
# the ring onto n1, and the output inverter hangs on n1.
RING_PINS    = {net: ((INVERTER, "Y"), (INVERTER, "A")) for net in RING_NETS}
RING_PINS["n1"] += ((INVERTER, "A"),)
DIVIDER_PINS = {"Q":   ((REGISTER, "Q"), (INVERTER, "A")),
                "D":   ((INVERTER, "Y"), (REGISTER, "D")),
                "CLK": ((REGISTER, "CLK"),)}

# The bench loads Q of the divider with one inverter input, beside the loop's own.
Q_INPUTS   = 2

SOURCE_SLEW = grid.SLEWS[1]    # s, the ideal clock edge into the buffer
ITERATIONS  = 50               # fixed-point steps allowed
SETTLED     = 1e-16            # s, change of both transitions at the fixed point

PS, FF, MHZ = 1e-12, 1e-15, 1e6
MISMATCH    = 0.05 * FF        # F, leaf wiring allowed beyond a bench net's total
EDGES       = ("rise", "fall")
OTHER       = {"rise": "fall", "fall": "rise"}
CORNERS     = ("tt", "ss")
AGREEMENT   = 20               # %, the most a figure may lie from its estimate

# ring.freq_mhz is 1 / (22 x ring.stage_ps), so it is left out of the comparison.
FIGURES     = ("ring.stage_ps", "div2.fmax_mhz")
REPORT      = Path("build") / "signoff" / "pecan" / "report.json"
LIMITS      = Path("signoff") / "pecan.limits.toml"
DECKS       = (Path("benches") / "ring.sp", Path("benches") / "div2.sp")


# ----------------------------------------------------------------------------
# Liberty units
# ----------------------------------------------------------------------------

TIME_UNIT = re.compile(r"(1|10|100)(ps|ns|us)")
TIME      = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
LOAD      = {"ff": 1e-15, "pf": 1e-12}
VARIABLES = {"input_net_transition":         "transition",
             "total_output_net_capacitance": "load",
             "constrained_pin_transition":   "constrained",
             "related_pin_transition":       "related"}


def time_unit(library):
    text = library.attributes.get("time_unit")
    match = TIME_UNIT.fullmatch(text or "")
    if not match:
        raise SpeedError(f"{library.source}: time_unit is '{text}', not 1, 10 or 100 "
                         f"of ps, ns or us")
    return int(match.group(1)) * TIME[match.group(2)]


def load_unit(library):
    found = library.complex.get("capacitive_load_unit")
    if not found or len(found) != 1 or len(found[0]) != 2:
        raise SpeedError(f"{library.source}: capacitive_load_unit missing or not "
                         f"(number, unit)")
    value, name = found[0]
    try:
        scale = float(value)
    except ValueError:
        scale = 0.0
    if not scale > 0 or name.lower() not in LOAD:
        raise SpeedError(f"{library.source}: capacitive_load_unit is ({value}, {name}), "
                         f"not a positive number of ff or pf")
    return scale * LOAD[name.lower()]


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

class Library:
    """One corner's Liberty, with every figure in seconds and farads."""

    def __init__(self, path, corner=None):
        try:
            self.group = liberty_reader.read(path)
        except LibertyError as error:
            raise SpeedError(str(error)) from None
        if self.group.kind != "library":
            raise SpeedError(f"{self.group.source}: begins with {self.group.kind}, "
                             f"not library")
        self.source = self.group.source
        self.time = time_unit(self.group)
        self.load = load_unit(self.group)
        if corner is not None:
            self.match(corner)

    def match(self, corner):
        """Refuses a library of another supply or temperature."""
        try:
            voltage = self.group.number("nom_voltage")
            temperature = self.group.number("nom_temperature")
        except LibertyError as error:
            raise SpeedError(str(error)) from None
        if not math.isclose(voltage, corner.vdd, abs_tol=1e-6) or \
           not math.isclose(temperature, corner.temp, abs_tol=1e-6):
            raise SpeedError(f"{self.source}: {voltage:g} V {temperature:g} C, corner "
                             f"{corner.name} is {corner.vdd:g} V {corner.temp:g} C")

    def pin(self, cell, name):
        try:
            return self.group.one("cell", cell).one("pin", name)
        except LibertyError as error:
            raise SpeedError(str(error)) from None

    def capacitance(self, cell, name):
        try:
            return self.pin(cell, name).number("capacitance") * self.load
        except LibertyError as error:
            raise SpeedError(str(error)) from None

    def arc(self, cell, pin, related, timing_type, sense=None):
        group = self.pin(cell, pin)
        found = [timing for timing in group.find("timing")
                 if timing.attributes.get("related_pin", "").split() == [related]
                 and timing.attributes.get("timing_type", "combinational") == timing_type
                 and "when" not in timing.attributes]
        if len(found) != 1:
            count = len(found) or "no"
            raise SpeedError(f"{group.source}:{group.line}: {cell} pin {pin} holds {count} "
                             f"{timing_type} groups from {related} without when, one expected")
        if sense is not None and found[0].attributes.get("timing_sense") != sense:
            raise SpeedError(f"{found[0].source}:{found[0].line}: {cell} {related} to {pin} "
                             f"is not {sense}")
        return Arc(self, cell, found[0])


class Arc:
    """A timing group, whose tables are read by the role of each variable."""

    def __init__(self, library, cell, group):
        self.library = library
        self.cell    = cell
        self.group   = group

    def value(self, kind, **given):
        library = self.library
        where = f"{self.group.source}:{self.group.line}: {self.cell} {kind}"
        try:
            table = self.group.one(kind)
            index_1, index_2, values = liberty_reader.table(table, library.group)
            if index_1 is None:
                return values[0] * library.time
            names = liberty_reader.variables(liberty_reader.template(table, library.group))
            roles = [VARIABLES.get(name) for name in names[:2 if index_2 else 1]]
            if None in roles or sorted(roles) != sorted(given):
                raise SpeedError(f"{where} has variables {names}, read by "
                                 f"{', '.join(sorted(given))}")
            points = [given[role] / (library.load if role == "load" else library.time)
                      for role in roles]
            return liberty_reader.lookup(index_1, index_2, values, *points) * library.time
        except LibertyError as error:
            raise SpeedError(f"{where}: {error}") from None

    def first_transition(self, kind):
        """Least input transition of a delay table, in seconds."""
        try:
            table = self.group.one(kind)
            index_1, index_2, _ = liberty_reader.table(table, self.library.group)
            names = liberty_reader.variables(liberty_reader.template(table,
                                                                     self.library.group))
        except LibertyError as error:
            raise SpeedError(str(error)) from None
        axes = {names[0]: index_1, names[1]: index_2}
        if not axes.get("input_net_transition"):
            raise SpeedError(f"{table.source}:{table.line}: {self.cell} {kind} has no "
                             f"input_net_transition axis")
        return axes["input_net_transition"][0] * self.library.time


# ----------------------------------------------------------------------------
# Wire capacitance of extracted netlists
# ----------------------------------------------------------------------------

SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         re.IGNORECASE)
SCALE       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}
DEVICE      = re.compile(r"sg13_\w+", re.IGNORECASE)


def spice_value(text, where):
    match = SPICE_VALUE.fullmatch(text)
    if not match:
        raise SpeedError(f"{where}: '{text}' is not a SPICE number")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower() or None]
    if not math.isfinite(value) or value < 0:
        raise SpeedError(f"{where}: capacitance '{text}' is negative or not finite")
    return value


def logical_lines(path):
    """Lines with their continuations joined, and with line numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpeedError(f"{path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpeedError(f"{path}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def defines(words, name):
    return len(words) > 1 and words[0].lower() == ".subckt" and \
        words[1].lower() == name.lower()


@dataclass
class Subcircuit:
    name:   str
    ports:  list               # as written
    lines:  list               # element lines with their line numbers


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, its name read without case."""
    ports, lines, inside = None, [], False
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if defines(words, name):
            if ports is not None:
                raise SpeedError(f"{path}:{number}: {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if inside:
            if keyword == ".subckt":
                raise SpeedError(f"{path}:{number}: a subcircuit inside {name}")
            lines.append((number, line))
    if ports is None:
        raise SpeedError(f"{path}: no subcircuit {name}")
    if inside:
        raise SpeedError(f"{path}: {name} is never closed with .ends")
    return Subcircuit(name, ports, lines)


def net_of(node, nets):
    """The net that a node belongs to, with rc pieces NET__* taken as the net.

    Nets are keyed in lower case, as SPICE reads names without case."""
    return nets.get(node.split("__")[0].lower())


def wire_capacitance(path, name, nets):
    """Capacitance at each net from every capacitor of one flat subcircuit.

    A capacitor between two of the nets counts at each end, and one between two
    pieces of the same net counts at neither."""
    keys = {net.lower(): net for net in nets}
    found = subcircuit(path, name)
    totals = {net: 0.0 for net in nets}
    seen = {net for net in (net_of(port, keys) for port in found.ports) if net}
    for number, line in found.lines:
        where = f"{path}:{number}"
        words = line.split()
        kind = words[0][0].lower()

        # An instance keeps its cell's capacitors out of this level, so the
        # subtraction of the leaves' own wiring would be wrong.
        if kind == "x" and not any(DEVICE.fullmatch(word) for word in words):
            model = [word for word in words if "=" not in word][-1]
            raise SpeedError(f"{where}: {name} holds {words[0]}, an instance of {model}, "
                             f"where a flat extraction holds devices only")
        if kind == "c":
            if len(words) < 4:
                raise SpeedError(f"{where}: capacitor line '{line}' is incomplete")
            value = spice_value(words[3], where)
            ends = [net_of(node, keys) for node in words[1:3]]
            if ends[0] == ends[1]:
                seen.update(net for net in ends if net)
                continue
            for net in ends:
                if net:
                    totals[net] += value
                    seen.add(net)
            continue
        seen.update(net for net in (net_of(node, keys) for node in words[1:]) if net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise SpeedError(f"{path}: {name} has no net {', '.join(missing)}")
    return totals


# ----------------------------------------------------------------------------
# Wire that a bench cell adds to its leaves
# ----------------------------------------------------------------------------

@dataclass
class Wire:
    total:   float             # F, every capacitor on the net in the bench extraction
    leaves:  float             # F, the wiring of the leaf pins on the net

    @property
    def added(self):
        # A difference within MISMATCH below zero is rounding, taken as no wire.
        return max(self.total - self.leaves, 0.0)


def leaf_netlist(cell, sources):
    """The one extraction of a leaf cell among the files and folders given.

    A folder offers its CELL.spice, and a file offers every subcircuit in it."""
    found = {}
    for source in map(Path, sources):
        if source.is_dir():
            path = source / f"{cell}.spice"
            if path.is_file():
                found.setdefault(path.resolve(), path)
        elif source.is_file():
            if any(defines(line.split(), cell) for _, line in logical_lines(source)):
                found.setdefault(source.resolve(), source)
        else:
            raise SpeedError(f"{source}: no such file or folder")
    paths = list(found.values())
    if not paths:
        raise SpeedError(f"no extraction of {cell} among "
                         f"{', '.join(str(source) for source in sources)}")
    if len(paths) > 1:
        raise SpeedError(f"{cell} is given twice, in {paths[0]} and {paths[1]}")
    return paths[0]


def pin_wiring(cell, pins, sources):
    """Wiring capacitance of some pins in a leaf cell's own extraction."""
    path = leaf_netlist(cell, sources)
    ports = {port.lower() for port in subcircuit(path, cell).ports}
    missing = [pin for pin in pins if pin.lower() not in ports]
    if missing:
        raise SpeedError(f"{path}: {cell} has no pin {', '.join(missing)}")
    return wire_capacitance(path, cell, pins)


def bench_wire(path, bench, pins, sources):
    """Wire of each bench net beyond the leaf pins' own, from a flat extraction."""
    totals = wire_capacitance(path, bench, list(pins))
    wanted = {}
    for net_pins in pins.values():
        for cell, pin in net_pins:
            wanted.setdefault(cell, []).append(pin)
    own = {cell: pin_wiring(cell, sorted(set(names)), sources)
           for cell, names in wanted.items()}

    wires = {}
    for net, net_pins in pins.items():
        wire = Wire(totals[net], sum(own[cell][pin] for cell, pin in net_pins))
        if wire.total - wire.leaves < -MISMATCH:
            listed = ", ".join(f"{cell} {pin}" for cell, pin in net_pins)
            raise SpeedError(f"{path}: net {net} of {bench} holds {wire.total / FF:.3f} fF, "
                             f"less than the {wire.leaves / FF:.3f} fF of its leaf pins "
                             f"({listed}), so the nets do not match")
        wires[net] = wire
    return wires


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

@dataclass
class Ring:
    wire:            float     # F, mean over the stage nets
    load:            float     # F, seen by one stage
    rise_transition: float     # s
    fall_transition: float     # s
    rise_delay:      float     # s
    fall_delay:      float     # s
    steps:           int       # of the fixed point

    @property
    def stage(self):
        return (self.rise_delay + self.fall_delay) / 2

    @property
    def frequency(self):
        return 1 / (2 * STAGES * self.stage)


def fixed_point(arc, load, limit=ITERATIONS):
    """Output transitions of a chain of like inverters, and the steps taken.

    A rising output follows a falling input, so each edge's transition is read
    at the other edge's transition."""
    rise = fall = arc.first_transition("rise_transition")
    for step in range(1, limit + 1):
        next_rise = arc.value("rise_transition", transition=fall, load=load)
        next_fall = arc.value("fall_transition", transition=rise, load=load)
        change = max(abs(next_rise - rise), abs(next_fall - fall))
        rise, fall = next_rise, next_fall
        if change <= SETTLED:
            return rise, fall, step
    raise SpeedError(f"{arc.cell} transitions still move by {change / PS:.3g} ps after "
                     f"{limit} steps")


def ring(library, wire=0.0, limit=ITERATIONS):
    # The last stage drives n1, which also feeds the output inverter.
    arc = library.arc(INVERTER, "Y", "A", "combinational", "negative_unate")
    inputs = library.capacitance(INVERTER, "A") * (STAGES + 1) / STAGES
    load = inputs + wire
    rise, fall, steps = fixed_point(arc, load, limit)
    return Ring(wire, load, rise, fall,
                arc.value("cell_rise", transition=fall, load=load),
                arc.value("cell_fall", transition=rise, load=load),
                steps)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    edge:          str         # of Q
    clock_to_q:    float       # s
    q_transition:  float       # s
    inverter:      float       # s
    d_transition:  float       # s
    setup:         float       # s

    @property
    def delay(self):
        return self.clock_to_q + self.inverter + self.setup


@dataclass
class Divider:
    clock_transition: float    # s
    q_load:           float    # F
    d_load:           float    # F
    clock_load:       float    # F
    loops:            dict     # by the edge of Q

    @property
    def worst(self):
        # Equal delays keep the rising edge of Q.
        return max(self.loops.values(), key=lambda loop: loop.delay)

    @property
    def fmax(self):
        return 1 / self.worst.delay


def divider(library, wires=None, source=SOURCE_SLEW):
    wires = wires or {"Q": 0.0, "D": 0.0, "CLK": 0.0}
    inverter = library.arc(INVERTER, "Y", "A", "combinational", "negative_unate")
    buffer = library.arc(BUFFER, "X", "A", "combinational", "positive_unate")
    clock_to_q = library.arc(REGISTER, "Q", "CLK", "rising_edge")
    setup = library.arc(REGISTER, "D", "CLK", "setup_rising")

    # Loads and the clock edge
    q_load = Q_INPUTS * library.capacitance(INVERTER, "A") + wires["Q"]
    d_load = library.capacitance(REGISTER, "D") + wires["D"]
    clock_load = library.capacitance(REGISTER, "CLK") + wires["CLK"]
    clock = buffer.value("rise_transition", transition=source, load=clock_load)

    # One clock period each way round: Q rises, D falls, and then the reverse
    loops = {}
    for edge in EDGES:
        d_edge = OTHER[edge]
        q_transition = clock_to_q.value(f"{edge}_transition", transition=clock, load=q_load)
        d_transition = inverter.value(f"{d_edge}_transition", transition=q_transition,
                                      load=d_load)
        loops[edge] = Loop(
            edge         = edge,
            clock_to_q   = clock_to_q.value(f"cell_{edge}", transition=clock, load=q_load),
            q_transition = q_transition,
            inverter     = inverter.value(f"cell_{d_edge}", transition=q_transition,
                                          load=d_load),
            d_transition = d_transition,
            setup        = setup.value(f"{d_edge}_constraint", constrained=d_transition,
                                       related=clock))
    return Divider(clock, q_load, d_load, clock_load, loops)


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def spec_rows(limits_path):
    """The binding row of each compared figure, by corner and figure."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except OSError as error:
        raise SpeedError(f"{limits_path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpeedError(f"{limits_path}: {error}") from None

    found = {}
    for spec in limits.get("spec", []):
        figure, name = spec.get("figure"), spec.get("name")
        if figure not in FIGURES or spec.get("stretch"):
            continue

        # report.json holds one figure a row, the worst over the row's corners.
        corners = spec.get("corners")
        if not isinstance(corners, list) or len(corners) != 1:
            held = ", ".join(map(str, corners)) if corners else "every corner"
            raise SpeedError(f"{limits_path}: row {name} takes {figure} at {held}, and "
                             f"report.json gives a row one figure, not one for each corner")
        key = (corners[0], figure)
        if key in found:
            raise SpeedError(f"{limits_path}: rows {found[key]} and {name} both take "
                             f"{figure} at {corners[0]}")
        found[key] = name

    wanted = [(corner, figure) for corner in CORNERS for figure in FIGURES]
    missing = [f"{figure} at {corner}" for corner, figure in wanted if (corner, figure)
               not in found]
    if missing:
        raise SpeedError(f"{limits_path}: no binding row takes {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def member(container, key, kind, what, path):
    """One member of a JSON object, of the type expected."""
    value = container.get(key) if isinstance(container, dict) else None
    if not isinstance(value, kind):
        raise SpeedError(f"{path}: holds no {what}")
    return value


def load_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpeedError(f"{path}: {error.strerror}, and signoff run writes it") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise SpeedError(f"{path}: not JSON, {error}") from None
    if not isinstance(report, dict):
        raise SpeedError(f"{path}: not a JSON object")
    return report


def report_figures(report, path, rows):
    """Measured figures by corner and figure, each from a passed spec item."""
    checks = member(report, "checks", dict, "checks", path)
    spec = member(checks, "spec", dict, "spec check", path)
    items = member(spec, "items", list, "items of the spec check", path)
    figures = member(spec, "figures", dict, "figures of the spec check", path)

    # Items by row
    named = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise SpeedError(f"{path}: spec item {json.dumps(item)} has no name")
        if name in named:
            raise SpeedError(f"{path}: the spec check holds row {name} twice")
        named[name] = item

    # Rows absent, a whole corner first
    missing = [key for key, row in rows.items() if row not in named]
    absent = [corner for corner in CORNERS
              if all((corner, figure) in missing for figure in FIGURES)]
    if absent:
        raise SpeedError(f"{path}: no figure at corner {', '.join(absent)}, as the spec "
                         f"check holds no row " +
                         ", ".join(rows[key] for key in missing if key[0] in absent))
    if missing:
        raise SpeedError(f"{path}: the spec check holds no row " +
                         ", ".join(f"{rows[key]} ({key[1]} at {key[0]})" for key in missing))

    found = {}
    for (corner, figure), row in rows.items():
        where = f"{row}, {figure} at {corner},"
        item = named[row]
        if item.get("status") != "pass":
            raise SpeedError(f"{path}: row {where} is {item.get('status')}: "
                             f"{item.get('text', 'no text')}")
        entry = figures.get(f"spec.{row}")
        if not isinstance(entry, dict) or "value" not in entry:
            raise SpeedError(f"{path}: no figure spec.{row} ({figure} at {corner})")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise SpeedError(f"{path}: figure spec.{row} ({figure} at {corner}) is "
                             f"{json.dumps(value)}, not a positive number")
        found[(corner, figure)] = float(value)
    return found


def input_key(path, root):
    """A file as report.json names it, relative to the project's root."""
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(resolved)


def check_inputs(report, path, root, files):
    """Refuses a report whose run read other Liberty files or decks."""
    inputs = member(report, "inputs", dict, "inputs", path)
    for file in files:
        key = input_key(file, root)
        try:
            digest = hashlib.sha256(Path(file).read_bytes()).hexdigest()
        except OSError as error:
            raise SpeedError(f"{file}: {error.strerror}") from None
        if key not in inputs:
            raise SpeedError(f"{path}: records no {key}, so its figures may be of "
                             f"another one")
        if inputs[key] != digest:
            raise SpeedError(f"{path}: {key} has changed since the signoff run that "
                             f"wrote the report")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    corner:   str
    figure:   str
    row:      str
    estimate: float
    measured: float

    @property
    def ratio(self):
        return self.measured / self.estimate

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= AGREEMENT / 100 + 1e-12


def estimates(ring_figures, divider_figures):
    return {"ring.stage_ps": ring_figures.stage / PS,
            "div2.fmax_mhz": divider_figures.fmax / MHZ}


def report(corner, library, ring_figures, divider_figures):
    lines = [f"{corner.name}: {library.source}"]
    lines += [
        f"  ring   stage load {ring_figures.load / FF:8.3f} fF, of which wire "
        f"{ring_figures.wire / FF:.3f} fF",
        f"  ring   transitions rise {ring_figures.rise_transition / PS:7.2f} ps, fall "
        f"{ring_figures.fall_transition / PS:7.2f} ps after {ring_figures.steps} steps",
        f"  ring   delays rise {ring_figures.rise_delay / PS:7.2f} ps, fall "
        f"{ring_figures.fall_delay / PS:7.2f} ps",
        f"  div2   loads Q {divider_figures.q_load / FF:.3f} fF, D "
        f"{divider_figures.d_load / FF:.3f} fF, CLK {divider_figures.clock_load / FF:.3f} fF, "
        f"clock transition {divider_figures.clock_transition / PS:.2f} ps"]
    for loop in divider_figures.loops.values():
        worst = "  worst" if loop is divider_figures.worst else ""
        lines.append(f"  div2   Q {loop.edge:4}  clock to Q {loop.clock_to_q / PS:7.2f} ps, "
                     f"inverter {loop.inverter / PS:7.2f} ps, setup {loop.setup / PS:7.2f} ps,"
                     f" loop {loop.delay / PS:7.2f} ps{worst}")
    lines.append("")
    return lines


def table_lines(table):
    heading = ("Corner", "Figure", "Row", "Estimate", "Measured", "Ratio")
    lines = [f"{heading[0]:<7}{heading[1]:<15}{heading[2]:<15}{heading[3]:>10}"
             f"{heading[4]:>10}{heading[5]:>8}"]
    for found in table:
        lines.append(f"{found.corner:<7}{found.figure:<15}{found.row:<15}"
                     f"{found.estimate:>10.2f}{found.measured:>10.2f}{found.ratio:>8.3f}")
    return lines


def wire_lines(found):
    """Each bench net's capacitance, its leaf pins' share and the wire added."""
    heading = ("Cell", "Net", "Total", "Leaf pins", "Added")
    lines = ["Bench wire, fF",
             f"{heading[0]:<17}{heading[1]:<6}{heading[2]:>8}{heading[3]:>11}{heading[4]:>8}"]
    for bench, wires in found.items():
        for net, wire in wires.items():
            lines.append(f"{bench:<17}{net:<6}{wire.total / FF:>8.3f}{wire.leaves / FF:>11.3f}"
                         f"{wire.added / FF:>8.3f}")
    return lines


def judgement(table):
    """Lines for the figures outside the agreement, and the verdict."""
    far = [found for found in table if not found.agrees]
    lines = [f"pecan.speed: {found.figure} at {found.corner} is {found.measured:.2f} against "
             f"an estimate of {found.estimate:.2f}, ratio {found.ratio:.3f}" for found in far]
    lines.append(f"speed: {'FAIL' if far else 'PASS'} {len(table) - len(far)} of {len(table)} "
                 f"figures within {AGREEMENT} % of the estimate")
    return far, lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(args):
    root = Path(args.root)
    limits_path = root / LIMITS
    limits = ngspice.corners(limits_path)
    unknown = [name for name in CORNERS if name not in limits]
    if unknown:
        raise SpeedError(f"the limits file has no corner {', '.join(unknown)}")
    given = dict(args.liberty or [])
    if set(given) - set(CORNERS):
        raise SpeedError(f"Liberty given for corner {', '.join(sorted(set(given) - set(CORNERS)))}"
                         f", which is not compared")
    paths = {name: Path(given[name]) if name in given
             else root / "lib" / liberty.file_name(limits[name]) for name in CORNERS}
    if not math.isfinite(args.source_slew_ps) or args.source_slew_ps <= 0:
        raise SpeedError(f"--source-slew-ps {args.source_slew_ps:g} is not a positive time")
    source = args.source_slew_ps * PS

    # Measured figures of the signoff run
    report_path = args.report or root / REPORT
    signed = load_report(report_path)
    rows = spec_rows(limits_path)
    measured = report_figures(signed, report_path, rows)
    check_inputs(signed, report_path, root,
                 list(paths.values()) + [root / deck for deck in DECKS])

    # Added wire
    sources = args.cell_netlist
    found = {RING:    bench_wire(args.ring_netlist, RING, RING_PINS, sources),
             DIVIDER: bench_wire(args.div2_netlist, DIVIDER, DIVIDER_PINS, sources)}
    ring_wire = sum(wire.added for wire in found[RING].values()) / STAGES
    divider_wires = {net: wire.added for net, wire in found[DIVIDER].items()}

    notes = [f"measured figures from {report_path}, rows {', '.join(rows.values())}",
             "ring.freq_mhz is 1 / (22 x ring.stage_ps) and is not compared",
             f"clock edge into the buffer {source / PS:g} ps",
             "ratio is the measured figure over the estimate"]
    lines = [f"note: {note}" for note in notes] + [""] + wire_lines(found) + [""]

    # Estimates
    table = []
    for name in CORNERS:
        library = Library(paths[name], limits[name])
        ring_figures = ring(library, ring_wire)
        divider_figures = divider(library, divider_wires, source)
        lines += report(limits[name], library, ring_figures, divider_figures)
        for figure, estimate in estimates(ring_figures, divider_figures).items():
            table.append(Comparison(name, figure, rows[(name, figure)], estimate,
                                    measured[(name, figure)]))
    lines += table_lines(table)

    # Agreement
    far, verdict = judgement(table)
    lines += verdict
    if far:
        raise Disagreement(lines)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.speed")
    parser.add_argument("--root", default=".")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--liberty", nargs=2, action="append", metavar=("CORNER", "FILE"))
    parser.add_argument("--ring-netlist", type=Path, required=True)
    parser.add_argument("--div2-netlist", type=Path, required=True)
    parser.add_argument("--cell-netlist", type=Path, action="append", required=True,
                        metavar="FILE_OR_FOLDER")
    parser.add_argument("--source-slew-ps", type=float, default=SOURCE_SLEW / PS)
    args = parser.parse_args(argv)
    try:
        lines = run(args)
    except Disagreement as error:
        print("\n".join(error.lines))
        return 1
    except (SpeedError, ngspice.SimulationError) as error:
        print(f"pecan.speed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

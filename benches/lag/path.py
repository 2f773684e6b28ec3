# ============================================================================
# path.py        lag timing paths, signoff's report against ngspice
# ============================================================================

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# Run as a script, so the package is found from the repository root
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pecan import cell, characterise, liberty_reader, ngspice      # noqa: E402
from pecan.netlist import Netlist as Structure, NetlistError       # noqa: E402
from pecan.netlist import read as read_structure                  # noqa: E402


class PathError(Exception):
    pass


TOP          = "lag_top"
CORNER       = "tt"
MODE         = "func"
CLOCK_GROUP  = "clk"
FIGURE       = "lag_fmax_tt_mhz"
TOLERANCE    = 0.10        # ngspice against signoff, relative, at every stage
NS, PS, FF   = 1e-9, 1e-12, 1e-15
PF           = 1e-12
DIGITS       = 4           # of ns in the report
STEP         = 10e-12      # largest time step
FIRST_EDGE   = 1e-9
DATA_SLEW    = characterise.DEFAULT_SLEW
HELD_SHARE   = 0.1         # of the supply, from the rail
LOAD_SHARE   = 0.02        # modelled net load against the report's, relative
LOAD_FLOOR   = 0.1 * FF    # and absolute
SIGNOFF_RUN  = "build/signoff/lag"

# Liberty thresholds, in %, that the deck's ramps and measures assume
DELAY_PCT = characterise.DELAY_SHARE * 100
LOW_PCT   = characterise.SLEW_LOW * 100
HIGH_PCT  = characterise.SLEW_HIGH * 100
THRESHOLDS = {
    "input_threshold_pct_rise":       DELAY_PCT,
    "input_threshold_pct_fall":       DELAY_PCT,
    "output_threshold_pct_rise":      DELAY_PCT,
    "output_threshold_pct_fall":      DELAY_PCT,
    "slew_lower_threshold_pct_rise":  LOW_PCT,
    "slew_lower_threshold_pct_fall":  LOW_PCT,
    "slew_upper_threshold_pct_rise":  HIGH_PCT,
    "slew_upper_threshold_pct_fall":  HIGH_PCT,
    "slew_derate_from_library":       1.0,
}


@dataclass(frozen=True)
class Run:
    """Files of one signoff run that the bench reads."""
    report:  Path
    sdc:     Path
    netlist: Path
    spef:    Path

    @classmethod
    def of(cls, folder, label):
        folder = Path(folder)
        timing = folder / "timing" / MODE / label
        return cls(timing / "setup.rpt", timing / "effective.sdc",
                   folder / "layout" / "final.v", folder / "parasitics" / f"{label}.spef")

    def check(self):
        for name, path in (("timing report", self.report), ("constraints", self.sdc),
                           ("netlist", self.netlist), ("parasitics", self.spef)):
            if not path.is_file():
                raise PathError(f"{path} missing, the {name} of a signoff run "
                                "(signoff run signoff/lag.toml)")


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

NUMBER    = r"-?\d+(?:\.\d+)?"
PIN_ROW   = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(([^()\s]+)\)\s*$")
SPECIAL   = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+(?:[\^v]\s+)?(clock \S+ \((rise|fall) edge\)"
                       r"|clock source latency|clock network delay \((propagated|ideal)\)"
                       r"|clock reconvergence pessimism|clock uncertainty"
                       r"|input external delay|output external delay|max_delay"
                       r"|library (setup|recovery) time)\s*$")
TOTAL_ROW = re.compile(rf"^\s*({NUMBER})\s+data (arrival|required) time\s*$")
SLACK_ROW = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
HEADER    = re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE      = re.compile(r"^-+$")
POINT     = re.compile(r"^(Startpoint|Endpoint): (\S+)(?: \((.+)\))?\s*$")
DETAIL    = re.compile(r"^\s+\((.+)\)\s*$")
GROUP     = re.compile(r"^Path Group: (.+?)\s*$")
KIND      = re.compile(r"^Path Type: (max|min)\s*$")
NO_PATHS  = "No paths found."

LAUNCH   = re.compile(r"^rising edge-triggered flip-flop clocked by \S+$")
REGISTER = re.compile(r"^(rising|falling) edge-triggered flip-flop clocked by \S+$")
PORT     = re.compile(r"^input port clocked by \S+$")
CAPTURE  = re.compile(r"^(rising edge-triggered flip-flop clocked by"
                      r"|recovery check against rising-edge clock) \S+$")
EDGES    = {"^": "rise", "v": "fall"}
MARKS    = {"rise": "^", "fall": "v"}
OTHER    = {"rise": "fall", "fall": "rise"}


@dataclass
class Row:
    pin:         str
    cell:        str          # a cell, or in and out for a port
    edge:        str          # rise or fall
    time:        float        # s, derated as reported
    slew:        float        # s
    capacitance: float = None # F, on a driving pin
    fanout:      int = None

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]

    @property
    def port(self):
        return self.pin.rpartition("/")[2]

    @property
    def drives(self):
        return self.capacitance is not None


@dataclass
class TimingPath:
    start:        str
    start_detail: str
    end:          str
    end_detail:   str
    group:        str
    rows:         list        # pins up to the data arrival
    arrival:      float       # s
    slack:        float       # s


def parse_report(text, source="report"):
    """Every path of a full_clock_expanded report; none is an error."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
    head = lines[:starts[0]] if starts else lines
    for index, line in enumerate(head):
        if line.strip() and line.strip() != NO_PATHS:
            raise PathError(f"{source}:{index + 1}: unparsed line '{line.strip()}'")
    if not starts:
        raise PathError(f"{source}: the report holds no path")
    paths = []
    for first, last in zip(starts, starts[1:] + [len(lines)]):
        paths.append(parse_path(lines[first:last], first, source))
    return paths


def parse_path(lines, offset, source):
    found = {}
    rows, arrival, slack = [], None, None
    section = "head"
    position = 0
    while position < len(lines):
        line = lines[position]
        where = f"{source}:{offset + position + 1}"
        position += 1
        if not line.strip() or RULE.match(line) or HEADER.match(line):
            continue

        # Start, end, group and type
        if section == "head":
            point = POINT.match(line)
            if point:
                kind, name, detail = point.groups()
                if detail is None:
                    more = DETAIL.match(lines[position]) if position < len(lines) else None
                    if not more:
                        raise PathError(f"{where}: {kind} {name} has no description")
                    detail = more.group(1)
                    position += 1
                found[kind] = (name, detail)
                continue
            if GROUP.match(line):
                found["group"] = GROUP.match(line).group(1)
                continue
            if KIND.match(line):
                if KIND.match(line).group(1) != "max":
                    raise PathError(f"{where}: a min path, setup and recovery are compared")
                found["kind"] = "max"
                section = "data"
                continue
            raise PathError(f"{where}: unparsed line '{line.strip()}'")

        # Data arrival, then the required time and the slack
        total = TOTAL_ROW.match(line)
        if section == "data":
            if total and total.group(2) == "arrival":
                arrival = float(total.group(1)) * NS
                section = "required"
                continue
            if SPECIAL.match(line):
                continue
            rows.append(pin_row(line, where))
            continue
        if section == "required":
            if total and total.group(2) == "required":
                section = "summary"
                continue
            if not SPECIAL.match(line):
                pin_row(line, where)
            continue
        if section == "summary":
            if total:
                continue
            found_slack = SLACK_ROW.match(line)
            if found_slack:
                slack = float(found_slack.group(1)) * NS
                section = "done"
                continue
            raise PathError(f"{where}: unparsed line '{line.strip()}'")
        raise PathError(f"{where}: unparsed line '{line.strip()}' after the slack")

    where = f"{source}:{offset + 1}"
    missing = [name for name in ("Startpoint", "Endpoint", "group", "kind") if name not in found]
    if missing or arrival is None or slack is None:
        lacking = missing + (["data arrival time"] if arrival is None else []) \
            + (["slack"] if slack is None else [])
        raise PathError(f"{where}: path without {', '.join(lacking)}")
    return TimingPath(found["Startpoint"][0], found["Startpoint"][1], found["Endpoint"][0],
                      found["Endpoint"][1], found["group"], rows, arrival, slack)


def pin_row(line, where):
    row = PIN_ROW.match(line)
    if not row:
        raise PathError(f"{where}: unparsed line '{line.strip()}'")
    numbers = [float(value) for value in row.group(1).split()]
    edge, pin, cell_name = EDGES[row.group(2)], row.group(3), row.group(4)
    if len(numbers) == 3:
        slew, _, at = numbers
        return Row(pin, cell_name, edge, at * NS, slew * NS)
    if len(numbers) == 5:
        fanout, capacitance, slew, _, at = numbers
        if fanout != int(fanout) or fanout < 0:
            raise PathError(f"{where}: fanout {fanout:g} is not a count")
        return Row(pin, cell_name, edge, at * NS, slew * NS, capacitance * FF, int(fanout))
    raise PathError(f"{where}: {len(numbers)} figures in a pin row, 3 or 5 expected")


def worst(paths, group):
    """Least slack of one path group."""
    chosen = [path for path in paths if path.group == group]
    if not chosen:
        raise PathError(f"no path in group {group}")
    return min(chosen, key=lambda path: path.slack)


def worst_launched(paths):
    """Least slack of the paths that start at a register."""
    chosen = [path for path in paths if REGISTER.match(path.start_detail)]
    if not chosen:
        raise PathError("no path in the report starts at a register")
    return min(chosen, key=lambda path: path.slack)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay"}


def late_derate(text, source="effective.sdc"):
    """The one late derate on every cell and net delay."""
    values, covered = set(), set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        where = f"{source}:{number}"
        flags = [word for word in words[1:] if word.startswith("-")]
        rest = [word for word in words[1:] if not word.startswith("-")]
        unknown = [flag for flag in flags if flag not in DERATE_FLAGS]
        if unknown or len(rest) != 1:
            raise PathError(f"{where}: derate '{line.strip()}' not read, the bench takes one "
                            "late derate for every cell and net")
        try:
            value = float(rest[0])
        except ValueError:
            raise PathError(f"{where}: derate '{rest[0]}' is not a number") from None
        if "-early" in flags and "-late" not in flags:
            continue
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"{where}: derate {rest[0]}")
        kinds = {flag[1:].split("_")[0] for flag in flags if flag.endswith("_delay")}
        covered |= kinds or {"cell", "net"}
        values.add(value)
    if not values:
        raise PathError(f"{source}: no late derate (set_timing_derate -late)")
    if len(values) > 1:
        raise PathError(f"{source}: late derates {', '.join(f'{v:g}' for v in sorted(values))} "
                        "differ, and the report does not split cell from net delay")
    if covered != {"cell", "net"}:
        raise PathError(f"{source}: the late derate covers {' and '.join(sorted(covered))} "
                        "delays alone")
    return values.pop()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Netlist(Structure):

    def net_of(self, instance, pin):
        if not instance:
            if self.ports.get(pin) != "input":
                raise PathError(f"{pin} is no input port of the netlist")
            return pin
        if pin not in self.pins.get(instance, {}):
            raise PathError(f"the netlist has no pin {instance}/{pin}")
        return self.pins[instance][pin]

    def loads(self, net, driver):
        found = [link for link in self.nets.get(net, []) if link != driver]
        if self.ports.get(net) == "output":
            found.append(("", net))
        return found


def read_netlist(text, top=TOP, source="netlist"):
    try:
        found = read_structure(text, top, source)
    except NetlistError as error:
        raise PathError(str(error)) from None
    if found.assigns:
        raise PathError(f"{source}: an assign joins two nets, which the bench does not follow")
    return Netlist(**vars(found))


# ----------------------------------------------------------------------------
# Stages of a path
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    instance:    str
    cell:        str
    input:       str
    input_edge:  str
    output:      str
    output_edge: str
    net:         str          # driven by the output
    time:        float        # s, at the output pin, derated as reported
    load:        float        # F, the net as the report gives it


@dataclass
class Route:
    start:   Row              # launching register's clock pin, or the input port
    stages:  list             # launching register first, if there is one
    capture: Row              # endpoint pin
    path:    TimingPath
    derate:  float

    @property
    def launched(self):
        return bool(self.start.instance)

    @property
    def start_node(self):
        return "clock" if self.launched else "port"

    def arrival(self, row_time):
        """Underated arrival after the start point."""
        return (row_time - self.start.time) / self.derate

    @property
    def delay(self):
        return self.arrival(self.capture.time)


def route(path, netlist, derate):
    """The start point, every stage and the endpoint pin, with pins from the netlist."""
    if not CAPTURE.match(path.end_detail):
        raise PathError(f"path ends at {path.end} ({path.end_detail}), not at a register pin")

    # Start point
    if LAUNCH.match(path.start_detail):
        clocks = [index for index, row in enumerate(path.rows)
                  if row.instance == path.start and not row.drives]
        if not clocks:
            raise PathError(f"path holds no input pin of {path.start}")
        first = clocks[0]
        if path.rows[first].edge != "rise":
            raise PathError(f"{path.rows[first].pin} falls at the launch")
    elif PORT.match(path.start_detail):
        ports = [index for index, row in enumerate(path.rows)
                 if row.pin == path.start and row.cell == "in"]
        if len(ports) != 1 or not path.rows[ports[0]].drives:
            raise PathError(f"path holds {len(ports)} driving rows of port {path.start}, "
                            "one expected")
        first = ports[0]
    else:
        raise PathError(f"path starts at {path.start} ({path.start_detail}), neither a "
                        "rising-edge register nor an input port")
    start = path.rows[first]
    rows = path.rows[first + 1:]
    if len(rows) < 2:
        raise PathError(f"path from {start.pin} holds no stage")

    # Stages, each entered on the net of the one before
    stages = []
    driver = (start.instance, start.port)
    edge = start.edge
    for index, row in enumerate(rows[:-1]):
        if not row.drives:
            raise PathError(f"{row.pin} is an input pin inside the path")
        if netlist.cells.get(row.instance) != row.cell:
            raise PathError(f"{row.pin}: the netlist has {row.instance} as "
                            f"{netlist.cells.get(row.instance, 'no instance')}, the report "
                            f"as {row.cell}")
        if index == 0 and start.instance:
            if row.instance != start.instance:
                raise PathError(f"{row.pin} does not drive out of {start.pin}")
            entry = start.port
        else:
            entry = entry_pin(netlist, netlist.net_of(*driver), row.instance, row.port)
        stages.append(Stage(row.instance, row.cell, entry, edge, row.port, row.edge,
                            netlist.net_of(row.instance, row.port), row.time, row.capacitance))
        driver, edge = (row.instance, row.port), row.edge

    # Fanout of each stage's net
    for stage, row in zip(stages, rows):
        loads = netlist.loads(stage.net, (stage.instance, stage.output))
        if len(loads) != row.fanout:
            raise PathError(f"{row.pin}: fanout {row.fanout} in the report, {len(loads)} "
                            f"pins on net {stage.net} in the netlist")

    # Endpoint
    capture = rows[-1]
    if capture.instance != path.end or capture.drives:
        raise PathError(f"path's last pin {capture.pin} is no input of {path.end}")
    if netlist.cells.get(capture.instance) != capture.cell:
        raise PathError(f"{capture.pin}: the netlist has no {capture.cell} {capture.instance}")
    if netlist.net_of(capture.instance, capture.port) != stages[-1].net:
        raise PathError(f"{capture.pin} is not on net {stages[-1].net} of "
                        f"{stages[-1].instance}/{stages[-1].output}")
    if capture.edge != stages[-1].output_edge:
        raise PathError(f"{capture.pin} has {MARKS[capture.edge]} on the net that "
                        f"{stages[-1].instance}/{stages[-1].output} drives "
                        f"{MARKS[stages[-1].output_edge]}")
    if abs(capture.time - path.arrival) > 0.5 * 10 ** -DIGITS * NS:
        raise PathError(f"{capture.pin} arrives at {capture.time / NS:.4f} ns, the data "
                        f"arrival time is {path.arrival / NS:.4f} ns")
    return Route(start, stages, capture, path, derate)


def entry_pin(netlist, net, instance, output):
    """The one pin by which an instance takes a net."""
    pins = [pin for owner, pin in netlist.nets.get(net, [])
            if owner == instance and pin != output]
    if len(pins) != 1:
        found = ", ".join(sorted(pins)) or "none"
        raise PathError(f"the input of {instance} on net {net} cannot be found uniquely "
                        f"in the netlist (pins: {found})")
    return pins[0]


# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

@dataclass
class Connection:
    instance:  str            # empty for a port
    pin:       str
    direction: str            # I, O or B, as the pin or port sees it
    cell:      str

    @property
    def drives(self):
        return self.direction == ("O" if self.instance else "I")


@dataclass
class Net:
    name:        str
    wire:        float        # F, every capacitance of the net, coupling included
    resistance:  float        # ohm, sum of the segments
    connections: list = field(default_factory=list)


@dataclass
class Parasitics:
    pin_cap: str
    nets:    dict

    def net(self, name):
        if name not in self.nets:
            raise PathError(f"no *D_NET {name} in the parasitics")
        return self.nets[name]


UNITS = {"C_UNIT": {"PF": 1e-12, "FF": 1e-15}, "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def parse_spef(text, source="spef"):
    names, nets, units = {}, {}, {}
    pin_cap, delimiter = None, ":"
    section, current = "header", None

    def resolve(token, where):
        if token.startswith("*"):
            if token not in names:
                raise PathError(f"{where}: {token} is not in the name map")
            return names[token]
        return unescape(token)

    def number(token, where):
        if not re.match(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$", token):
            raise PathError(f"{where}: '{token}' is not a number")
        return float(token)

    for index, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{index}"
        fields = line.split()
        if not fields or line.startswith("//"):
            continue
        keyword = fields[0]

        # Header and name map
        if keyword == "*DESIGN_FLOW":
            flows = re.findall(r'"([^"]*)"', line)
            caps = [flow.split()[1] for flow in flows if flow.startswith("PIN_CAP ")]
            pin_cap = caps[0] if caps else None
            continue
        if keyword == "*DELIMITER":
            delimiter = fields[1]
            continue
        if keyword in ("*C_UNIT", "*R_UNIT"):
            scale = UNITS[keyword[1:]].get(fields[2].upper()) if len(fields) == 3 else None
            if scale is None:
                raise PathError(f"{where}: unit '{line.strip()}' not read")
            units[keyword[1:]] = number(fields[1], where) * scale
            continue
        if keyword in ("*NAME_MAP", "*PORTS"):
            section = keyword
            continue
        if keyword == "*D_NET":
            if len(fields) != 3:
                raise PathError(f"{where}: garbled *D_NET line")
            if "C_UNIT" not in units or "R_UNIT" not in units:
                raise PathError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
            name = resolve(fields[1], where)
            if name in nets:
                raise PathError(f"{where}: *D_NET {name} given twice")
            current = Net(name, number(fields[2], where) * units["C_UNIT"], 0.0)
            nets[name] = current
            section = "*D_NET"
            continue
        if section == "*NAME_MAP" and keyword.startswith("*") and keyword[1:].isdigit():
            if len(fields) != 2:
                raise PathError(f"{where}: garbled name map line")
            names[keyword] = unescape(fields[1])
            continue
        if section == "header" or (section == "*PORTS" and not keyword.startswith("*")):
            continue

        # Net sections
        if current is None:
            raise PathError(f"{where}: unparsed line '{line.strip()}'")
        if keyword in ("*CONN", "*CAP", "*RES"):
            section = keyword
            continue
        if keyword == "*END":
            current, section = None, "between"
            continue
        if section == "*CONN" and keyword in ("*I", "*P"):
            if len(fields) < 3 or fields[2] not in ("I", "O", "B"):
                raise PathError(f"{where}: garbled connection '{line.strip()}'")
            cell_name = fields[fields.index("*D") + 1] if "*D" in fields[3:-1] else ""
            if keyword == "*I":
                reference, mark, pin = fields[1].rpartition(delimiter)
                if not mark:
                    raise PathError(f"{where}: pin '{fields[1]}' lacks '{delimiter}'")
                instance = resolve(reference, where)
            else:
                instance, pin = "", resolve(fields[1], where)
            current.connections.append(Connection(instance, unescape(pin), fields[2], cell_name))
            continue
        if section == "*CAP" and len(fields) in (3, 4):
            number(fields[-1], where)
            continue
        if section == "*RES" and len(fields) == 4:
            current.resistance += number(fields[3], where) * units["R_UNIT"]
            continue
        raise PathError(f"{where}: unparsed line '{line.strip()}'")

    if current is not None:
        raise PathError(f"{source}: *D_NET {current.name} has no *END")
    if pin_cap != "NONE":
        raise PathError(f"{source}: PIN_CAP is {pin_cap or 'not given'}, and the bench needs "
                        "net totals of the wire alone (PIN_CAP NONE)")
    if not nets:
        raise PathError(f"{source}: no *D_NET")
    return Parasitics(pin_cap, nets)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def check_library(library, corner, source):
    """Units, thresholds and corner that the deck's figures assume."""
    for name, value in THRESHOLDS.items():
        if abs(library.number(name) - value) > 1e-9:
            raise PathError(f"{source}: {name} is {library.attribute(name)}, the deck "
                            f"assumes {value:g}")
    if library.attribute("time_unit") != "1ns" \
            or library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise PathError(f"{source}: units other than 1ns and 1 pf")
    if library.number("nom_voltage") != corner.vdd \
            or library.number("nom_temperature") != corner.temp:
        raise PathError(f"{source}: not at {corner.vdd:g} V and {corner.temp:g} C")


def pin_capacitance(library, cell_name, pin, edge):
    """Input capacitance of a pin for the edge that the net makes."""
    try:
        group = library.one("cell", cell_name).one("pin", pin)
    except liberty_reader.LibertyError as error:
        raise PathError(f"no pin {cell_name}/{pin} in the Liberty: {error}") from None
    name = f"{edge}_capacitance"
    return group.number(name if name in group.attributes else "capacitance") * PF


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass
class Part:
    instance: str
    cell:     str
    nodes:    dict            # port to node


@dataclass
class Deck:
    parts:    list
    nets:     list            # parasitics of each stage's net
    loads:    list            # F on each stage's net, less the next cell's own pin
    sources:  dict            # PWL points of each voltage source
    edge_at:  float           # s, 50 % of the start point's measured edge
    stop:     float           # s
    text:     str


def node(index):
    return f"n{index}"


def side_state(source, pin, input_edge, output, output_edge):
    """Levels of the other inputs that pass the edge with the reported sense."""
    if output not in source.function:
        raise PathError(f"{source.name}: {output} is no combinational output")
    inputs = [port.name for port in source.ports if port.direction == "input"]
    if pin not in inputs:
        raise PathError(f"{source.name}: {pin} is no input")
    sense = "positive_unate" if input_edge == output_edge else "negative_unate"
    arcs, _ = characterise.combinational_arcs(inputs, source.function[output], output)
    states = [state for arc in arcs if arc.pin == pin and arc.sense == sense
              for state in arc.states]
    if len(states) != 1:
        raise PathError(f"{source.name}: {len(states)} side states take {pin} {input_edge} "
                        f"to {output} {output_edge}, one expected")
    return states[0]


def launch_nodes(source, stage):
    reg = characterise.register(source)
    if (stage.input, stage.output) != (reg.clock, reg.output):
        raise PathError(f"{source.name}: path leaves by {stage.input} to {stage.output}, "
                        f"not {reg.clock} to {reg.output}")
    return {reg.clock: "clock", reg.data: "data", reg.clear: "vdd", reg.output: node(0)}


def capture_nodes(source, pin, net_node):
    reg = characterise.register(source)
    if pin not in (reg.data, reg.clear):
        raise PathError(f"{source.name}: path is captured at {pin}, not at "
                        f"{reg.data} or {reg.clear}")
    nodes = {reg.clock: "vss", reg.data: "vss", reg.clear: "vdd", reg.output: "captured"}
    nodes[pin] = net_node
    return nodes


def net_load(stage, following, parasitics, library):
    """Wire and off-path pins on a stage's net."""
    net = parasitics.net(stage.net)
    if any(link.direction == "B" for link in net.connections):
        raise PathError(f"net {net.name} has a bidirectional connection")
    drivers = [(link.instance, link.pin) for link in net.connections if link.drives]
    if drivers != [(stage.instance, stage.output)]:
        raise PathError(f"net {net.name} is driven by {drivers}, the path has "
                        f"{stage.instance}/{stage.output}")
    side = 0.0
    taken = False
    for link in net.connections:
        if link.drives:
            continue
        if not link.instance:
            raise PathError(f"net {net.name} reaches port {link.pin}, whose load the "
                            "deck does not model")
        if (link.instance, link.pin) == following:
            taken = True
            continue
        side += pin_capacitance(library, link.cell, link.pin, stage.output_edge)
    if not taken:
        raise PathError(f"net {net.name} does not reach {following[0]}/{following[1]}")
    return net.wire + side


def start_sources(route, vdd):
    """The launching clock and data, or the port's one ramp."""
    full = characterise.ramp(route.start.slew)
    if not route.launched:
        edge_at = FIRST_EDGE + full / 2
        final = vdd if route.start.edge == "rise" else 0.0
        port = characterise.Wave(vdd - final).to(final, edge_at, route.start.slew).points
        return {"vport": port}, edge_at

    # A first clock edge stores the level opposite to the launched one
    gap = 2e-9 + 2 * route.delay
    rise_at = FIRST_EDGE + full / 2
    edge_at = rise_at + gap
    clock = [(0.0, 0.0), (rise_at - full / 2, 0.0), (rise_at + full / 2, vdd),
             (rise_at + gap / 2 - full / 2, vdd), (rise_at + gap / 2 + full / 2, 0.0),
             (edge_at - full / 2, 0.0), (edge_at + full / 2, vdd)]
    final = vdd if route.stages[0].output_edge == "rise" else 0.0
    data = characterise.Wave(vdd - final).to(final, rise_at + gap / 4, DATA_SLEW).points
    return {"vclock": clock, "vdata": data}, edge_at


def build(route, parasitics, library, sources, netlists, corner, pdk_root):
    """Deck of the path's cells, nets and sources."""
    parts, nets, loads = [], [], []
    followers = [(stage.instance, stage.input) for stage in route.stages[1:]]
    followers.append((route.capture.instance, route.capture.port))

    # Launching register and logic stages
    for index, stage in enumerate(route.stages):
        source = sources[stage.cell]
        if index == 0 and route.launched:
            nodes = launch_nodes(source, stage)
        else:
            state = side_state(source, stage.input, stage.input_edge, stage.output,
                               stage.output_edge)
            nodes = {pin: "vdd" if level else "vss" for pin, level in state.items()}
            nodes[stage.input] = node(index - 1) if index else route.start_node
            nodes[stage.output] = node(index)
        parts.append(Part(stage.instance, stage.cell, nodes))

        # Net load against the report. The wire is lumped, so the deck leaves out
        # the nets' resistance, whose delay is a few ps a net on the lag.
        following = followers[index]
        following_cell = route.stages[index + 1].cell if index + 1 < len(route.stages) \
            else route.capture.cell
        load = net_load(stage, following, parasitics, library)
        modelled = load + pin_capacitance(library, following_cell, following[1],
                                          stage.output_edge)
        if abs(modelled - stage.load) > LOAD_SHARE * stage.load + LOAD_FLOOR:
            raise PathError(f"net {stage.net}: modelled load {modelled / FF:.2f} fF, "
                            f"the report's {stage.load / FF:.2f} fF")
        nets.append(parasitics.net(stage.net))
        loads.append(load)

    # Capturing register
    capture = route.capture
    parts.append(Part(capture.instance, capture.cell,
                      capture_nodes(sources[capture.cell], capture.port,
                                    node(len(route.stages) - 1))))

    # Sources
    waves, edge_at = start_sources(route, corner.vdd)
    stop = edge_at + 2 * route.delay + 1e-9
    lines = [f"* lag path {route.start.pin} to {capture.pin} at {corner.name}, "
             "written by benches/lag/path.py"]
    lines += corner.model_lines(pdk_root)
    for name in sorted({part.cell for part in parts}):
        lines.append(f".include {Path(netlists[name]).resolve()}")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"{name} {name[1:]} 0 pwl(0 0 1 0)" for name in waves]
    for index, part in enumerate(parts):
        ports = characterise.subcircuit_ports(netlists[part.cell], part.cell)
        supplies = {"VDD": "vdd", "VSS": "vss"}
        unknown = set(part.nodes) - set(ports)
        if unknown:
            raise PathError(f"{part.cell}: no port {', '.join(sorted(unknown))} in "
                            f"{netlists[part.cell]}")
        missing = [port for port in ports if port not in part.nodes and port not in supplies]
        if missing:
            raise PathError(f"{part.instance}: ports {', '.join(missing)} left open")
        lines.append(f"* {part.instance}")
        lines.append(f"x{index} " + " ".join(supplies.get(port, part.nodes.get(port))
                                            for port in ports) + f" {part.cell}")
    for index, load in enumerate(loads):
        lines.append(f"c{index} {node(index)} 0 {load:.6g}")
    lines += [ngspice.OPTIONS, ".end"]
    return Deck(parts, nets, loads, waves, edge_at, stop, "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Simulation and comparison
# ----------------------------------------------------------------------------

def measures(route, deck, vdd):
    before = deck.edge_at - characterise.ramp(route.start.slew) / 2
    found = {"start_mid": characterise.crossing(route.start_node, vdd / 2, route.start.edge,
                                                before)}
    for index in range(len(route.stages)):
        for edge in ("rise", "fall"):
            found[f"{node(index)}_{edge}"] = characterise.crossing(node(index), vdd / 2,
                                                                   edge, before)
        found[f"{node(index)}_held"] = f"find v({node(index)}) at={before:.6g}"
    return found


def arrivals(route, values, vdd):
    """Arrival of each stage's output after the start point's edge, in s."""
    start = values.get("start_mid")
    if start is None:
        raise PathError(f"the edge of {route.start.pin} was not found")
    found = []
    for index, stage in enumerate(route.stages):
        edge, other = stage.output_edge, OTHER[stage.output_edge]
        crossed, crossed_other = values.get(f"{node(index)}_{edge}"), \
            values.get(f"{node(index)}_{other}")
        if crossed is None and crossed_other is None:
            raise PathError(f"net {stage.net} does not switch after the edge")
        if crossed is None or (crossed_other is not None and crossed_other < crossed):
            raise PathError(f"{stage.instance}/{stage.output} {other}s first in ngspice, "
                            f"the report has it {edge} ({MARKS[edge]})")
        held = values.get(f"{node(index)}_held")
        level = 0.0 if edge == "rise" else vdd
        if held is None or abs(held - level) > HELD_SHARE * vdd:
            raise PathError(f"net {stage.net} is not at {level:g} V before the edge")
        found.append(crossed - start)
    return found


@dataclass
class Comparison:
    label:   str
    cell:    str
    edge:    str
    signoff: float            # s, underated, after the start point
    spice:   float            # s, after the start point

    @property
    def ratio(self):
        return self.spice / self.signoff

    @property
    def within(self):
        return abs(self.ratio - 1) <= TOLERANCE


def comparisons(route, spice):
    """Every stage's arrival and the endpoint's, signoff's against ngspice's."""
    if len(spice) != len(route.stages):
        raise PathError(f"{len(spice)} ngspice arrivals for {len(route.stages)} stages")
    found = []
    for stage, value in zip(route.stages, spice):
        found.append(Comparison(f"{stage.instance}/{stage.output}", stage.cell,
                                stage.output_edge, route.arrival(stage.time), value))

    # The deck lumps the last net, so the endpoint pin switches with its driver.
    capture = route.capture
    found.append(Comparison(capture.pin, capture.cell, capture.edge,
                            route.arrival(capture.time), spice[-1]))
    for item in found:
        for name, value in (("signoff", item.signoff), ("ngspice", item.spice)):
            if not math.isfinite(value) or value <= 0:
                raise PathError(f"{item.label}: {name} arrival is {value:g} s")
    return found


def simulate(route, deck, corner, folder, pdk_root):
    with ngspice.Session(folder, deck.text, pdk_root) as session:
        values = session.transient(deck.sources, {}, deck.stop, STEP,
                                   measures(route, deck, corner.vdd))
    return arrivals(route, values, corner.vdd)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def table(route, found):
    lines = [f"{'stage':<5} {'pin':<40} {'cell':<16} {'edge':<4} "
             f"{'signoff ps':>10} {'ngspice ps':>10} {'ratio':>6}"]
    for index, item in enumerate(found):
        stage = str(index) if index < len(route.stages) else "end"
        lines.append(f"{stage:<5} {item.label:<40} {item.cell:<16} {MARKS[item.edge]:<4} "
                     f"{item.signoff / PS:>10.1f} {item.spice / PS:>10.1f} "
                     f"{item.ratio:>6.3f}{'' if item.within else '  beyond'}")
    return "\n".join(lines)


def compare_path(name, chosen, inputs, folder):
    """Deck, simulation and comparison of one path; True if every arrival agrees."""
    parasitics, library, netlists, corner, pdk_root = inputs
    names = {stage.cell for stage in chosen.stages} | {chosen.capture.cell}
    sources = {cell_name: cell.load(ROOT / "cells", cell_name) for cell_name in sorted(names)}
    for cell_name in names:
        if not netlists[cell_name].exists():
            raise PathError(f"extracted netlist {netlists[cell_name]} missing")
    deck = build(chosen, parasitics, library, sources, netlists, corner, pdk_root)
    found = comparisons(chosen, simulate(chosen, deck, corner, folder / name, pdk_root))

    start = chosen.start
    print(f"lag path {name}: {start.pin} {MARKS[start.edge]} to {chosen.capture.pin} "
          f"{MARKS[chosen.capture.edge]}, group {chosen.path.group}, slack "
          f"{chosen.path.slack / NS:.4f} ns, {len(chosen.stages)} stages, from "
          f"{start.pin} at {start.time / NS:.4f} ns with a {start.slew / PS:.1f} ps ramp")
    print(table(chosen, found))
    return all(item.within for item in found)


def run(args):
    corner = ngspice.corners(Path(args.root) / "signoff" / "pecan.limits.toml").get(CORNER)
    if corner is None:
        raise PathError(f"no corner {CORNER} in the limits file")
    files = Run.of(args.signoff, corner.label)
    files.check()
    library = liberty_reader.read(args.liberty)
    check_library(library, corner, args.liberty)

    derate = late_derate(files.sdc.read_text(), str(files.sdc))
    paths = parse_report(files.report.read_text(), str(files.report))
    netlist = read_netlist(files.netlist.read_text(), TOP, str(files.netlist))
    chosen = {"clk": route(worst(paths, CLOCK_GROUP), netlist, derate),
              "register": route(worst_launched(paths), netlist, derate)}
    parasitics = parse_spef(files.spef.read_text(), str(files.spef))

    names = {stage.cell for each in chosen.values() for stage in each.stages} \
        | {each.capture.cell for each in chosen.values()}
    netlists = {name: Path(args.extracted) / f"{name}.spice" for name in names}
    inputs = (parasitics, library, netlists, corner, args.pdk_root)

    print(f"lag path: {files.report}, arrivals after each path's start point, signoff's "
          f"divided by the late derate {derate:g} of {files.sdc.name}")
    print(f"lag path: the worst path of group {CLOCK_GROUP} sets {FIGURE}")
    agree = True
    for name, each in chosen.items():
        agree &= compare_path(name, each, inputs, Path(args.out))
    return agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/lag/path.py")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--signoff", default=str(ROOT / SIGNOFF_RUN))
    parser.add_argument("--liberty", default=str(ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lag" / "path"))
    parser.add_argument("--pdk-root", required=True)
    args = parser.parse_args(argv)
    begun = time.perf_counter()
    try:
        agree = run(args)
    except (PathError, ngspice.SimulationError, characterise.CharacterisationError,
            liberty_reader.LibertyError, cell.CellError, OSError) as error:
        print(f"lag path: FAIL {error}")
        return 1
    if not agree:
        print(f"lag path: FAIL an arrival lies beyond {TOLERANCE * 100:g} % of signoff's")
        return 1
    print(f"lag path: PASS every arrival within {TOLERANCE * 100:g} % of signoff's, in "
          f"{time.perf_counter() - begun:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

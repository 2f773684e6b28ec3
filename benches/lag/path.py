# ============================================================================
# path.py        lag critical path, OpenSTA against ngspice
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# Run as a script, so the package is found from the repository root
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pecan import cell, characterise, liberty_reader, ngspice      # noqa: E402


class PathError(Exception):
    pass


TOP          = "lag_top"
CORNER       = "tt"
TOLERANCE    = 0.10        # ngspice against OpenSTA, relative
PS, FF, PF   = 1e-12, 1e-15, 1e-12
DIGITS       = 2           # of ps and fF in the report
STEP         = 10e-12      # largest time step
FIRST_EDGE   = 1e-9
DATA_SLEW    = characterise.DEFAULT_SLEW
HELD_SHARE   = 0.1         # of the supply, from the rail
LOAD_SHARE   = 0.02        # modelled net load against OpenSTA's, relative
LOAD_FLOOR   = 0.1 * FF    # and absolute, for the report's rounding
REPORT_START = "@@ report"
REPORT_END   = "@@ end"
RESULTS      = "build/block/results/ihp-sg13g2/lag/base"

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


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def sta_script(netlist, liberty, sdc, spef):
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {TOP}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {{{spef}}}",
        "set_cmd_units -time ps -capacitance fF",
        f'puts "{REPORT_START}"',
        "report_checks -path_delay max -group_path_count 1"
        " -from [all_registers -clock_pins]"
        " -to [concat [all_registers -data_pins] [all_registers -async_pins]]"
        " -fields {capacitance slew input_pins net fanout}"
        f" -format full_clock_expanded -digits {DIGITS}",
        f'puts "{REPORT_END}"',
        "exit",
    ]) + "\n"


def run_sta(folder, netlist, liberty, sdc, spef, command="sta"):
    """Worst setup and recovery paths between registers, as report text."""
    for path in (netlist, liberty, sdc, spef):
        if not Path(path).exists():
            raise PathError(f"{path} missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "sta.tcl"
    script.write_text(sta_script(*(Path(path).resolve() for path in
                                   (netlist, liberty, sdc, spef))))
    try:
        result = subprocess.run([command, "-no_init", "-no_splash", str(script.resolve())],
                                cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise PathError(f"cannot start {command}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "sta.out").write_text(output)
    if result.returncode != 0:
        raise PathError(f"{command} ended with code {result.returncode}")
    return report_text(output, str(folder / "sta.out"))


def report_text(output, source):
    """The report between the markers; any warning or error fails."""
    for number, line in enumerate(output.splitlines(), start=1):
        if re.match(r"^\s*(Warning|Error)\b", line):
            raise PathError(f"{source}:{number}: OpenSTA says '{line.strip()}'")
    lines = output.splitlines()
    if lines.count(REPORT_START) != 1 or lines.count(REPORT_END) != 1:
        raise PathError(f"{source}: report markers missing")
    first, last = lines.index(REPORT_START), lines.index(REPORT_END)
    if last < first:
        raise PathError(f"{source}: report markers out of order")
    return "\n".join(lines[first + 1:last]) + "\n"


# ----------------------------------------------------------------------------
# Path report
# ----------------------------------------------------------------------------

NUMBER    = r"-?\d+(?:\.\d+)?"
PIN_ROW   = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\(([^()\s]+)\)\s*$")
NET_ROW   = re.compile(r"^\s+(\S+) \(net\)\s*$")
CLOCK_ROW = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+(clock \S+ \((rise|fall) edge\)"
                       r"|clock source latency|clock network delay \((propagated|ideal)\)"
                       r"|clock reconvergence pessimism|clock uncertainty"
                       r"|library (setup|recovery) time)\s*$")
TOTAL_ROW = re.compile(rf"^\s*({NUMBER})\s+data (arrival|required) time\s*$")
SLACK_ROW = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
HEADER    = re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE      = re.compile(r"^-+$")
POINT     = re.compile(r"^(Startpoint|Endpoint): (\S+)(?: \((.+)\))?\s*$")
DETAIL    = re.compile(r"^\s+\((.+)\)\s*$")
GROUP     = re.compile(r"^Path Group: (\S+)\s*$")
KIND      = re.compile(r"^Path Type: (max|min)\s*$")
NO_PATHS  = "No paths found."

LAUNCH  = re.compile(r"^rising edge-triggered flip-flop clocked by \S+$")
CAPTURE = re.compile(r"^(rising edge-triggered flip-flop clocked by"
                     r"|recovery check against rising-edge clock) \S+$")
EDGES   = {"^": "rise", "v": "fall"}


@dataclass
class Row:
    pin:         str
    cell:        str
    edge:        str          # rise or fall
    time:        float        # s
    slew:        float        # s
    capacitance: float = None # F, on a driving pin
    net:         str = None

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]

    @property
    def port(self):
        return self.pin.rpartition("/")[2]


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
                    raise PathError(f"{where}: a min path, setup and recovery are timed")
                found["kind"] = "max"
                section = "data"
                continue
            raise PathError(f"{where}: unparsed line '{line.strip()}'")

        total = TOTAL_ROW.match(line)
        if section == "data":
            if total and total.group(2) == "arrival":
                arrival = float(total.group(1)) * PS
                section = "required"
                continue
            if CLOCK_ROW.match(line):
                continue
            net = NET_ROW.match(line)
            if net:
                if not rows or rows[-1].capacitance is None or rows[-1].net is not None:
                    raise PathError(f"{where}: net {net.group(1)} follows no driving pin")
                rows[-1].net = net.group(1)
                continue
            rows.append(pin_row(line, where))
            continue
        if section == "required":
            if total and total.group(2) == "required":
                section = "summary"
                continue
            if CLOCK_ROW.match(line) or NET_ROW.match(line):
                continue
            pin_row(line, where)
            continue
        if section == "summary":
            if total:
                continue
            found_slack = SLACK_ROW.match(line)
            if found_slack:
                slack = float(found_slack.group(1)) * PS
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
        return Row(pin, cell_name, edge, at * PS, slew * PS)
    if len(numbers) == 5:
        _, capacitance, slew, _, at = numbers
        return Row(pin, cell_name, edge, at * PS, slew * PS, capacitance * FF)
    raise PathError(f"{where}: {len(numbers)} figures in a pin row, 3 or 5 expected")


def worst(paths, group=None):
    """Least slack of all paths, or of one path group."""
    chosen = [path for path in paths if group is None or path.group == group]
    if not chosen:
        raise PathError(f"no path in group {group}" if group else "no path")
    return min(chosen, key=lambda path: path.slack)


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
    net:         str
    arrival:     float        # s, at the output pin
    load:        float        # F, the net as OpenSTA sees it


@dataclass
class Route:
    clock:   Row              # launching register's clock pin
    stages:  list             # launching register first
    capture: Row              # capturing register's pin
    path:    TimingPath

    @property
    def delay(self):
        return self.path.arrival - self.clock.time


def route(path):
    """The launching register's clock pin, every stage and the captured pin."""
    if not LAUNCH.match(path.start_detail):
        raise PathError(f"path starts at {path.start} ({path.start_detail}), not at a "
                        "rising-edge register")
    if not CAPTURE.match(path.end_detail):
        raise PathError(f"path ends at {path.end} ({path.end_detail}), not at a register pin")
    clocks = [index for index, row in enumerate(path.rows)
              if row.instance == path.start and row.capacitance is None]
    if not clocks:
        raise PathError(f"path holds no input pin of {path.start}")
    first = clocks[0]
    clock = path.rows[first]
    if clock.edge != "rise":
        raise PathError(f"{clock.pin} falls at the launch")

    stages = []
    rows = path.rows[first:]
    if len(rows) < 3 or len(rows) % 2 == 0:
        raise PathError(f"path from {clock.pin} holds {len(rows)} pins, an odd number of "
                        "at least three expected")
    for taken, given in zip(rows[0:-1:2], rows[1:-1:2]):
        if given.instance != taken.instance or given.capacitance is None:
            raise PathError(f"{given.pin} does not drive out of {taken.pin}")
        if taken.capacitance is not None:
            raise PathError(f"{taken.pin} is reported as a driving pin")
        if given.net is None:
            raise PathError(f"{given.pin} has no net in the report")
        stages.append(Stage(taken.instance, taken.cell, taken.port, taken.edge, given.port,
                            given.edge, given.net, given.time, given.capacitance))
    capture = rows[-1]
    if capture.instance != path.end or capture.capacitance is not None:
        raise PathError(f"path's last pin {capture.pin} is no input of {path.end}")
    if abs(capture.time - path.arrival) > 0.5 * 10 ** -DIGITS * PS:
        raise PathError(f"{capture.pin} arrives at {capture.time / PS:.2f} ps, the data "
                        f"arrival time is {path.arrival / PS:.2f} ps")
    return Route(clock, stages, capture, path)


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
    clock:    list            # PWL points of the launching register's clock
    data:     list            # PWL points of its data
    edge_at:  float           # s, 50 % of the measured clock edge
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


def build(route, parasitics, library, sources, netlists, corner, pdk_root):
    """Deck of the path's cells, nets and sources."""
    parts, nets, loads = [], [], []
    followers = [(stage.instance, stage.input) for stage in route.stages[1:]]
    followers.append((route.capture.instance, route.capture.port))

    # Launching register and logic stages
    for index, stage in enumerate(route.stages):
        source = sources[stage.cell]
        if index == 0:
            nodes = launch_nodes(source, stage)
        else:
            state = side_state(source, stage.input, stage.input_edge, stage.output,
                               stage.output_edge)
            nodes = {pin: "vdd" if level else "vss" for pin, level in state.items()}
            nodes[stage.input] = node(index - 1)
            nodes[stage.output] = node(index)
        parts.append(Part(stage.instance, stage.cell, nodes))

        # Net load against the report. The wire is lumped, so the deck leaves out
        # the nets' resistance, to which OpenSTA gives 1 to 5 ps a net on the lag.
        following = followers[index]
        following_cell = route.stages[index + 1].cell if index + 1 < len(route.stages) \
            else route.capture.cell
        load = net_load(stage, following, parasitics, library)
        modelled = load + pin_capacitance(library, following_cell, following[1],
                                          stage.output_edge)
        if abs(modelled - stage.load) > LOAD_SHARE * stage.load + LOAD_FLOOR:
            raise PathError(f"net {stage.net}: modelled load {modelled / FF:.2f} fF, "
                            f"OpenSTA's {stage.load / FF:.2f} fF")
        nets.append(parasitics.net(stage.net))
        loads.append(load)

    # Capturing register
    capture = route.capture
    parts.append(Part(capture.instance, capture.cell,
                      capture_nodes(sources[capture.cell], capture.port,
                                    node(len(route.stages) - 1))))

    # Sources
    first = route.stages[0]
    vdd = corner.vdd
    full = characterise.ramp(route.clock.slew)
    gap = 2e-9 + 2 * route.delay
    rise_at = FIRST_EDGE + full / 2
    edge_at = rise_at + gap
    clock = [(0.0, 0.0), (rise_at - full / 2, 0.0), (rise_at + full / 2, vdd),
             (rise_at + gap / 2 - full / 2, vdd), (rise_at + gap / 2 + full / 2, 0.0),
             (edge_at - full / 2, 0.0), (edge_at + full / 2, vdd)]
    final = vdd if first.output_edge == "rise" else 0.0
    data = characterise.Wave(vdd - final).to(final, rise_at + gap / 4, DATA_SLEW).points
    stop = edge_at + 2 * route.delay + 1e-9

    lines = [f"* lag path {route.clock.pin} to {capture.pin} at {corner.name}, "
             "written by benches/lag/path.py"]
    lines += corner.model_lines(pdk_root)
    for name in sorted({part.cell for part in parts}):
        lines.append(f".include {Path(netlists[name]).resolve()}")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0",
              "vclock clock 0 pwl(0 0 1 0)", "vdata data 0 pwl(0 0 1 0)"]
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
    return Deck(parts, nets, loads, clock, data, edge_at, stop, "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Simulation and comparison
# ----------------------------------------------------------------------------

def measures(route, deck, vdd):
    before = deck.edge_at - characterise.ramp(route.clock.slew) / 2
    found = {"clock_mid": characterise.crossing("clock", vdd / 2, "rise", before)}
    for index, stage in enumerate(route.stages):
        found[f"{node(index)}_mid"] = characterise.crossing(node(index), vdd / 2,
                                                            stage.output_edge, before)
        found[f"{node(index)}_held"] = f"find v({node(index)}) at={before:.6g}"
    return found


def arrivals(route, values, vdd):
    """Arrival of each stage's output after the clock, in s."""
    clock = values.get("clock_mid")
    if clock is None:
        raise PathError("the clock edge was not found")
    found = []
    for index, stage in enumerate(route.stages):
        held = values.get(f"{node(index)}_held")
        level = 0.0 if stage.output_edge == "rise" else vdd
        if held is None or abs(held - level) > HELD_SHARE * vdd:
            raise PathError(f"net {stage.net} is not at {level:g} V before the edge")
        crossed = values.get(f"{node(index)}_mid")
        if crossed is None:
            raise PathError(f"net {stage.net} does not {stage.output_edge} after the edge")
        found.append(crossed - clock)
    return found


def compare(sta, spice, tolerance=TOLERANCE):
    """Ratio of ngspice's delay to OpenSTA's, and whether it lies within the tolerance."""
    for name, value in (("OpenSTA", sta), ("ngspice", spice)):
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"{name} path delay is {value:g} s")
    ratio = spice / sta
    return ratio, abs(ratio - 1) <= tolerance


def simulate(route, deck, corner, folder, pdk_root):
    with ngspice.Session(folder, deck.text, pdk_root) as session:
        values = session.transient({"vclock": deck.clock, "vdata": deck.data}, {},
                                   deck.stop, STEP, measures(route, deck, corner.vdd))
    return arrivals(route, values, corner.vdd)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def table(route, deck, spice):
    lines = [f"{'stage':<5} {'instance':<32} {'cell':<16} {'arc':<12} {'net':<18} "
             f"{'wire fF':>7} {'wire ohm':>8} {'load fF':>7} {'OpenSTA ps':>10} "
             f"{'ngspice ps':>10}"]
    for index, stage in enumerate(route.stages):
        net, load, found = deck.nets[index], deck.loads[index], spice[index]
        arc = f"{stage.input} {stage.input_edge[0]} {stage.output} {stage.output_edge[0]}"
        lines.append(f"{index:<5} {stage.instance:<32} {stage.cell:<16} {arc:<12} "
                     f"{stage.net:<18} {net.wire / FF:>7.2f} {net.resistance:>8.0f} "
                     f"{load / FF:>7.2f} {(stage.arrival - route.clock.time) / PS:>10.1f} "
                     f"{found / PS:>10.1f}")
    return "\n".join(lines)


def run(args):
    results = Path(args.results)
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    corner = ngspice.corners(Path(args.root) / "signoff" / "pecan.limits.toml").get(CORNER)
    if corner is None:
        raise PathError(f"no corner {CORNER} in the limits file")
    library = liberty_reader.read(args.liberty)
    check_library(library, corner, args.liberty)

    text = run_sta(Path(args.out), netlist, args.liberty, args.sdc, spef)
    paths = parse_report(text, str(Path(args.out) / "sta.out"))
    chosen = route(worst(paths, args.group))
    parasitics = parse_spef(spef.read_text(), str(spef))

    names = {stage.cell for stage in chosen.stages} | {chosen.capture.cell}
    sources = {name: cell.load(Path(args.root) / "cells", name) for name in sorted(names)}
    netlists = {name: Path(args.extracted) / f"{name}.spice" for name in names}
    for path in netlists.values():
        if not path.exists():
            raise PathError(f"extracted netlist {path} missing")
    deck = build(chosen, parasitics, library, sources, netlists, corner, args.pdk_root)
    spice = simulate(chosen, deck, corner, Path(args.out) / "ngspice", args.pdk_root)

    start, end = chosen.clock, chosen.capture
    print(f"lag path: {start.pin} {start.edge} to {end.pin} {end.edge}, group "
          f"{chosen.path.group}, slack {chosen.path.slack / PS:.2f} ps, "
          f"{len(chosen.stages)} stages")
    print(table(chosen, deck, spice))
    return chosen.delay, spice[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/lag/path.py")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--results", default=str(ROOT / RESULTS))
    parser.add_argument("--liberty", default=str(ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"))
    parser.add_argument("--sdc", default=str(ROOT / "blocks" / "lag" / "lag.sdc"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lag" / "path"))
    parser.add_argument("--group", help="path group to take the worst path of")
    parser.add_argument("--pdk-root", required=True)
    args = parser.parse_args(argv)
    begun = time.perf_counter()
    try:
        sta, spice = run(args)
        ratio, within = compare(sta, spice)
    except (PathError, ngspice.SimulationError, characterise.CharacterisationError,
            liberty_reader.LibertyError, cell.CellError, OSError) as error:
        print(f"lag path: FAIL {error}")
        return 1
    print(f"lag path: OpenSTA {sta / PS:.1f} ps, ngspice {spice / PS:.1f} ps, "
          f"ratio {ratio:.3f}, in {time.perf_counter() - begun:.0f} s")
    if not within:
        print(f"lag path: FAIL ratio {ratio:.3f} lies beyond {TOLERANCE * 100:g} %")
        return 1
    print(f"lag path: PASS within {TOLERANCE * 100:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())

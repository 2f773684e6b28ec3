# ============================================================================
# characterise.py        timing and power of the cells by ngspice
# ============================================================================

import argparse
import itertools
import json
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pecan import area, cell, liberty, ngspice
from pecan.grid import CONSTRAINT_SLEWS, LOADS, NS, PF, PJ, PW, SLEWS
from pecan.grid import loads as table_loads


class CharacterisationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grid points and thresholds
# ----------------------------------------------------------------------------

DEFAULT_SLEW     = SLEWS[1]
CONSTRAINT_LOAD  = LOADS[1]

DELAY_SHARE      = 0.5
SLEW_LOW         = 0.2
SLEW_HIGH        = 0.8
SETTLED_SHARE    = 0.02        # of the supply, from the rail
HELD_SHARE       = 0.1         # of the supply, from the rail
PUSHOUT          = 1.1         # clock to Q at a constraint, over its reference

STEP_TABLE       = 10e-12      # largest time step, tables
STEP_FLOOR       = 1e-12       # least of the largest time steps
STEP_SEARCH      = 20e-12      # largest time step, bisections
RESOLUTION       = 1e-12
FIRST_BRACKET    = 4e-9
NEXT_BRACKET     = 64e-12
STEP_LIMIT       = 24          # simulations a bisection may take

# Stacked nodes between off devices charge through leakage for about a
# millisecond, so the register's static current is read after 10 ms.
LEAKAGE_STOP     = 10e-3
LEAKAGE_SETTLED  = 0.05        # change allowed over the last nine tenths

# A tie cell has no off device between the rails, and its supply current at
# the operating point is of order 1e-17 A either way round, as the solver's
# tolerances leave it. A current below this figure is written as no leakage.
LEAKAGE_RESOLUTION = 1e-16     # A


def ramp(slew):
    """Full 0 % to 100 % time of a straight ramp with this 20 % to 80 % slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def settle(slew, load):
    """Time after an edge by which the cell has settled."""
    return 1.0e-9 + 1.2 * ramp(slew) + load * 4.0e4


def table_step(name, load):
    """Largest time step of a table run that moves the output. Below the
    cell's nominal load the step shrinks with the load, as a strong cell on a
    light load switches in a few tens of ps and a 10 ps step skews its
    transition by several ps."""
    nominal = table_loads(name)[1]
    return max(STEP_FLOOR, STEP_TABLE * min(1.0, load / nominal))


# ----------------------------------------------------------------------------
# Logic of a cell
# ----------------------------------------------------------------------------

def evaluate(function, values):
    """Value 0 or 1 of a Liberty-style function for input values."""
    if not cell.EXPRESSION.match(function):
        raise CharacterisationError(f"function '{function}' is not ! & | ^ ( ) of pins")
    names = set(re.findall(r"[A-Za-z_]\w*", function))
    if names - set(values):
        raise CharacterisationError(f"function '{function}' reads {sorted(names - set(values))}")
    text = function.replace("!", "~")
    return eval(text, {"__builtins__": {}}, dict(values)) & 1


def condition(values):
    """Liberty when string of a side state, e.g. A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in values.items())


@dataclass
class Arc:
    pin:    str
    output: str
    sense:  str                     # positive_unate or negative_unate
    states: list                    # side states, each a dict of the other inputs


@dataclass
class Quiet:
    pin:    str
    states: list                    # side states in which the pin moves no output


def combinational_arcs(inputs, function, output):
    arcs, quiet = [], []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        sensing = {"positive_unate": [], "negative_unate": []}
        still = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = evaluate(function, {**state, pin: 0})
            high = evaluate(function, {**state, pin: 1})
            if low == high:
                still.append(state)
            else:
                sensing["positive_unate" if high else "negative_unate"].append(state)
        for sense, states in sensing.items():
            if states:
                arcs.append(Arc(pin, output, sense, states))
        if still:
            quiet.append(Quiet(pin, still))
    return arcs, quiet


def worst(tables):
    """Point by point greatest of equally shaped tables."""
    if not tables:
        raise CharacterisationError("no table to take the worst of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise CharacterisationError("tables of unequal shape")
    return [[max(table[i][j] for table in tables) for j in range(width)]
            for i, width in enumerate(shape)]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

class Wave:
    """Piecewise-linear source built from ramps centred on their 50 % times."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def to(self, level, middle, slew):
        full = ramp(slew)
        start, end = middle - full / 2, middle + full / 2
        if start <= self.points[-1][0]:
            raise CharacterisationError(f"ramp at {middle:.4g} s overlaps the one before")
        self.points += [(start, self.level), (end, level)]
        self.level = level
        return self

    def pulse(self, level, middle, width, slew):
        """Pulse of a 50 % to 50 % width; one shorter than its ramp is a triangle."""
        full = ramp(slew)
        base = self.level
        if width >= full:
            return self.to(level, middle, slew).to(base, middle + width, slew)
        if width < 0:
            raise CharacterisationError(f"pulse of width {width:.4g} s")
        start = middle - full / 2
        if start <= self.points[-1][0]:
            raise CharacterisationError(f"pulse at {middle:.4g} s overlaps the ramp before")
        peak = base + (level - base) * (0.5 + width / (2 * full))
        self.points += [(start, base), (middle + width / 2, peak), (middle + width + full / 2, base)]
        return self


def crossing(node, level, edge, after):
    return f"when v({node})={level:.6g} {edge}=1 td={after:.6g}"


# ----------------------------------------------------------------------------
# Deck of a cell
# ----------------------------------------------------------------------------

@dataclass
class Bench:
    source:   object                 # pecan.cell.CellSource
    corner:   ngspice.Corner
    netlist:  Path
    pdk_root: str
    inputs:   list = field(default_factory=list)
    outputs:  list = field(default_factory=list)

    def __post_init__(self):
        self.inputs = [port.name for port in self.source.ports if port.direction == "input"]
        self.outputs = [port.name for port in self.source.ports if port.direction == "output"]

    @property
    def vdd(self):
        return self.corner.vdd

    def node(self, pin):
        return pin.lower()

    def supply(self, pin):
        return f"v_{pin.lower()}"

    def load(self, pin):
        return f"c_{pin.lower()}"

    def deck(self):
        ports = subcircuit_ports(self.netlist, self.source.name)
        expected = {port.name for port in self.source.ports}
        if set(ports) != expected:
            raise CharacterisationError(f"{self.netlist}: {self.source.name} has ports {ports}, "
                                        f"the cell has {sorted(expected)}")
        nets = {"VDD": "vdd", "VSS": "vss"}
        lines = [f"* {self.source.name} at {self.corner.name}, "
                 "written by pecan/characterise.py"]
        lines += self.corner.model_lines(self.pdk_root)
        lines.append(f".include {self.netlist.resolve()}")
        lines.append("xdut " + " ".join(nets.get(port, self.node(port)) for port in ports)
                     + f" {self.source.name}")
        lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        lines += [f"{self.supply(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"{self.load(pin)} {self.node(pin)} 0 1f" for pin in self.outputs]
        lines += [ngspice.OPTIONS, ".end"]
        return "\n".join(lines) + "\n"

    def session(self, folder):
        return ngspice.Session(folder, self.deck(), self.pdk_root)


SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def subcircuit_ports(netlist, name):
    if not Path(netlist).exists():
        raise CharacterisationError(f"extracted netlist {netlist} missing")
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        found = SUBCIRCUIT.match(line.strip())
        if found and found.group(1) == name:
            ports = found.group(2).split()
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not any(line.strip().lower().startswith(".ends") for line in lines[index:]):
                raise CharacterisationError(f"{netlist}: .subckt {name} has no .ends")
            return ports
    raise CharacterisationError(f"{netlist}: no .subckt {name}")


# ----------------------------------------------------------------------------
# Edge measurements
# ----------------------------------------------------------------------------

def edge_measures(prefix, bench, output, edge, after):
    """Crossings of an output edge at the delay and slew thresholds."""
    vdd = bench.vdd
    first, last = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    node = bench.node(output)
    return {
        f"{prefix}_mid":   crossing(node, DELAY_SHARE * vdd, edge, after),
        f"{prefix}_first": crossing(node, first * vdd, edge, after),
        f"{prefix}_last":  crossing(node, last * vdd, edge, after),
    }


def window_measures(prefix, bench, pin, start, end):
    """Supply charge, input charge and end state over one window."""
    measures = {
        f"{prefix}_supply": f"integ i(vvdd) from={start:.6g} to={end:.6g}",
        f"{prefix}_static": f"find i(vvdd) at={end:.6g}",
    }
    if pin:
        measures[f"{prefix}_input"] = f"integ i({bench.supply(pin)}) from={start:.6g} to={end:.6g}"
    return measures


def need(values, name, what):
    value = values.get(name)
    if value is None:
        raise CharacterisationError(f"{what}: measurement {name} found nothing")
    return value


def edge_result(values, prefix, middle, what):
    mid = need(values, f"{prefix}_mid", what)
    first = need(values, f"{prefix}_first", what)
    last = need(values, f"{prefix}_last", what)
    if not first <= mid <= last:
        raise CharacterisationError(f"{what}: {prefix} crossings out of order")
    return mid - middle, last - first


def energy(values, prefix, bench, start, end, charged):
    """Internal energy of a window: supply energy less leakage and the load's CV2."""
    supplied = -bench.vdd * values[f"{prefix}_supply"]
    leakage = -bench.vdd * values[f"{prefix}_static"] * (end - start)
    return supplied - leakage - charged * bench.vdd ** 2


def settled(values, name, level, bench, what, share=SETTLED_SHARE):
    found = need(values, name, what)
    if abs(found - level) > share * bench.vdd:
        raise CharacterisationError(f"{what}: {name} is {found:.4g} V, "
                                    f"not within {share:.0%} of {level:g} V")


# ----------------------------------------------------------------------------
# Combinational tables
# ----------------------------------------------------------------------------

def combinational_point(session, bench, arc, state, slew, load):
    vdd = bench.vdd
    output = arc.output
    full = ramp(slew)
    hold = settle(slew, load)
    first = 1e-9 + full / 2
    second = first + hold
    stop = second + hold
    rise_first = arc.sense == "positive_unate"
    edges = ("rise", "fall") if rise_first else ("fall", "rise")

    sources = {bench.supply(arc.pin): Wave(0).to(vdd, first, slew).to(0, second, slew).points}
    for pin, level in state.items():
        sources[bench.supply(pin)] = [(0.0, level * vdd), (1.0, level * vdd)]
    measures = {}
    measures.update(edge_measures("one", bench, output, edges[0], first - full / 2))
    measures.update(edge_measures("two", bench, output, edges[1], second - full / 2))
    measures.update(window_measures("one", bench, arc.pin, first - full / 2, second - full / 2))
    measures.update(window_measures("two", bench, arc.pin, second - full / 2, stop))
    measures["one_end"] = f"find v({bench.node(output)}) at={second - full / 2:.6g}"
    measures["two_end"] = f"find v({bench.node(output)}) at={stop:.6g}"

    values = session.transient(sources, {bench.load(output): load}, stop,
                               table_step(bench.source.name, load), measures)
    what = f"{bench.source.name} {arc.pin} {condition(state) or '-'} {slew:.3g} {load:.3g}"
    levels = (vdd, 0.0) if rise_first else (0.0, vdd)
    settled(values, "one_end", levels[0], bench, what)
    settled(values, "two_end", levels[1], bench, what)

    result = {}
    for prefix, edge, middle, start, end in (
            ("one", edges[0], first, first - full / 2, second - full / 2),
            ("two", edges[1], second, second - full / 2, stop)):
        delay, transition = edge_result(values, prefix, middle, what)
        charged = load if edge == "rise" else 0.0
        result[edge] = {
            "delay":      delay,
            "transition": transition,
            "energy":     energy(values, prefix, bench, start, end, charged),
        }
    result["input_rise"] = -values["one_input"] / vdd
    result["input_fall"] = values["two_input"] / vdd
    return result


def combinational_table(session, bench, arc, state):
    loads = list(table_loads(bench.source.name))
    table = {key: [[None] * len(loads) for _ in SLEWS] for key in (
        "cell_rise", "rise_transition", "rise_power",
        "cell_fall", "fall_transition", "fall_power")}
    capacitance = None
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            point = combinational_point(session, bench, arc, state, slew, load)
            for edge in ("rise", "fall"):
                table[f"cell_{edge}"][i][j] = point[edge]["delay"]
                table[f"{edge}_transition"][i][j] = point[edge]["transition"]
                table[f"{edge}_power"][i][j] = point[edge]["energy"]
            if (i, j) == (2, 2):
                capacitance = (point["input_rise"], point["input_fall"])
    return {"pin": arc.pin, "state": state, "tables": table, "capacitance": capacitance}


def quiet_table(session, bench, pin, state):
    """Energy and charge of an input edge that moves no output."""
    vdd = bench.vdd
    rise, fall, charges = [], [], []
    load = table_loads(bench.source.name)[0]
    for slew in SLEWS:
        full = ramp(slew)
        hold = settle(slew, load)
        first = 1e-9 + full / 2
        second = first + hold
        stop = second + hold
        sources = {bench.supply(pin): Wave(0).to(vdd, first, slew).to(0, second, slew).points}
        for other, level in state.items():
            sources[bench.supply(other)] = [(0.0, level * vdd), (1.0, level * vdd)]
        measures = {}
        measures.update(window_measures("one", bench, pin, first - full / 2, second - full / 2))
        measures.update(window_measures("two", bench, pin, second - full / 2, stop))
        loads = {bench.load(output): load for output in bench.outputs}
        values = session.transient(sources, loads, stop, STEP_TABLE, measures)
        rise.append(energy(values, "one", bench, first - full / 2, second - full / 2, 0.0))
        fall.append(energy(values, "two", bench, second - full / 2, stop, 0.0))
        charges.append((-values["one_input"] / vdd, values["two_input"] / vdd))
    return {"pin": pin, "state": state, "rise_power": rise, "fall_power": fall,
            "capacitance": charges[2]}


def leakage_power(current, bench, what):
    """Supply power of a static state from the current of the VDD source."""
    if current > LEAKAGE_RESOLUTION:
        raise CharacterisationError(f"{what}: supply current {current:.4g} A flows back "
                                    f"into VDD")
    if -current < LEAKAGE_RESOLUTION:
        return 0.0
    return -bench.vdd * current


def combinational_leakage(session, bench):
    """Supply power in each input state, with every output at its rail."""
    probes = {"supply": "i(vvdd)"}
    probes.update({f"level_{bench.node(output)}": f"v({bench.node(output)})"
                   for output in bench.outputs})
    states = []
    for levels in itertools.product((0, 1), repeat=len(bench.inputs)):
        state = dict(zip(bench.inputs, levels))
        sources = {bench.supply(pin): level * bench.vdd for pin, level in state.items()}
        values = session.operating_point(sources, probes)
        outputs = {output: evaluate(bench.source.function[output], state)
                   for output in bench.outputs}
        what = f"{bench.source.name} leakage state {condition({**state, **outputs})}"
        for output, level in outputs.items():
            settled(values, f"level_{bench.node(output)}", level * bench.vdd, bench, what)
        states.append({"state": {**state, **outputs},
                       "power": leakage_power(need(values, "supply", what), bench, what)})
    return states


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(passes, low, high, resolution=RESOLUTION, limit=STEP_LIMIT):
    """Least passing value, larger values being safer; returns (value, simulations)."""
    count = 0

    def trial(value):
        nonlocal count
        count += 1
        if count > limit:
            raise CharacterisationError(f"bisection took more than {limit} simulations "
                                        f"with the bracket at {low:.4g} to {high:.4g}")
        return passes(value)

    low_passes, high_passes = trial(low), trial(high)
    width = high - low
    while low_passes or not high_passes:
        if low_passes and not high_passes:
            raise CharacterisationError(f"passes at {low:.4g} and fails at {high:.4g}")
        if low_passes:
            high, low = low, low - width
            low_passes = trial(low)
        else:
            low, high = high, high + width
            high_passes = trial(high)
        width *= 2
    # Six halvings of 64 ps land on 1 ps only up to rounding
    while high - low > resolution * (1 + 1e-6):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, count


SNAKE = [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]


def constraint_table(passes):
    """3 x 3 bisections, each from its neighbour's result."""
    values = [[None] * 3 for _ in range(3)]
    total = 0
    previous = None
    for i, j in SNAKE:
        def trial(offset, i=i, j=j):
            return passes(CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], offset)
        if previous is None:
            low, high = -FIRST_BRACKET / 2, FIRST_BRACKET / 2
        else:
            low, high = previous - NEXT_BRACKET / 2, previous + NEXT_BRACKET / 2
        value, count = bisect(trial, low, high)
        values[i][j] = value
        previous = value
        total += count
    return values, total


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

@dataclass
class Register:
    clock:  str
    data:   str
    clear:  str
    output: str


def register(source):
    if len(source.flipflop) != 1 or source.function:
        raise CharacterisationError(f"{source.name}: one register output and no logic expected")
    output, state = next(iter(source.flipflop.items()))
    clear = re.match(r"^!\s*(\w+)$", state.get("clear", ""))
    if not clear:
        raise CharacterisationError(f"{source.name}: clear must be an active-low pin")
    if not re.match(r"^\w+$", state["next_state"]):
        raise CharacterisationError(f"{source.name}: next_state must be one pin")
    return Register(state["clocked_on"], state["next_state"], clear.group(1), output)


class Sequence:
    """Inputs of a flip-flop run, all starting low with the clear asserted."""

    def __init__(self, bench, reg):
        self.bench = bench
        self.reg = reg
        self.waves = {pin: Wave(0) for pin in bench.inputs}
        self.measures = {}

    def released(self, data):
        """Clear released at 0.5 ns and data set at 1 ns."""
        self.move(self.reg.clear, 1, 0.5e-9)
        if data:
            self.move(self.reg.data, 1, 1.0e-9)
        return self

    def move(self, pin, level, middle, slew=DEFAULT_SLEW):
        self.waves[pin].to(level * self.bench.vdd, middle, slew)

    def sources(self):
        return {self.bench.supply(pin): wave.points for pin, wave in self.waves.items()}

    def run(self, session, load, stop, step):
        return session.transient(self.sources(), {self.bench.load(self.reg.output): load},
                                 stop, step, self.measures)


def clock_to_output_point(session, bench, reg, slew, load):
    """Output rise and fall on two clock edges, with the clock's fall between."""
    vdd = bench.vdd
    full = ramp(slew)
    hold = settle(slew, load)
    seq = Sequence(bench, reg).released(data=1)
    rise_at = 1.5e-9 + full / 2
    seq.move(reg.clock, 1, rise_at, slew)
    fall_clock = rise_at + hold
    seq.move(reg.clock, 0, fall_clock, slew)
    data_at = fall_clock + hold
    seq.move(reg.data, 0, data_at)
    fall_at = data_at + 0.5e-9 + full / 2
    seq.move(reg.clock, 1, fall_at, slew)
    stop = fall_at + hold

    windows = {
        "rise": (rise_at - full / 2, fall_clock - full / 2),
        "fall": (fall_at - full / 2, stop),
    }
    for name, (start, end) in windows.items():
        seq.measures.update(window_measures(name, bench, reg.clock, start, end))
        seq.measures[f"{name}_end"] = f"find v({bench.node(reg.output)}) at={end:.6g}"
    seq.measures.update(edge_measures("q_rise", bench, reg.output, "rise", rise_at - full / 2))
    seq.measures.update(edge_measures("q_fall", bench, reg.output, "fall", fall_at - full / 2))
    seq.measures["held"] = f"find v({bench.node(reg.output)}) at={data_at:.6g}"

    values = seq.run(session, load, stop, table_step(bench.source.name, load))
    what = f"{bench.source.name} clock {slew:.3g} {load:.3g}"
    settled(values, "rise_end", vdd, bench, what)
    settled(values, "held", vdd, bench, what)
    settled(values, "fall_end", 0.0, bench, what)

    result = {}
    for edge, middle in (("rise", rise_at), ("fall", fall_at)):
        delay, transition = edge_result(values, f"q_{edge}", middle, what)
        charged = load if edge == "rise" else 0.0
        start, end = windows[edge]
        result[edge] = {"delay": delay, "transition": transition,
                        "energy": energy(values, edge, bench, start, end, charged)}
    return result


def clock_to_output_table(session, bench, reg):
    loads = list(table_loads(bench.source.name))
    keys = ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
            "fall_power")
    table = {key: [[None] * len(loads) for _ in SLEWS] for key in keys}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            point = clock_to_output_point(session, bench, reg, slew, load)
            for edge in ("rise", "fall"):
                table[f"cell_{edge}"][i][j] = point[edge]["delay"]
                table[f"{edge}_transition"][i][j] = point[edge]["transition"]
                table[f"{edge}_power"][i][j] = point[edge]["energy"]
    return {"tables": table}


def clock_power(session, bench, reg):
    """Energy and charge of clock edges that leave the output where it is."""
    vdd = bench.vdd
    load = table_loads(bench.source.name)[0]
    found = {"rise_held": [], "fall_held": [], "rise_low": [], "fall_low": []}
    charges = []
    for slew in SLEWS:
        full = ramp(slew)
        hold = settle(slew, load)
        seq = Sequence(bench, reg).released(data=1)
        times = {}
        seq.move(reg.clock, 1, 1.5e-9 + full / 2, slew)
        times["fall_held"] = 1.5e-9 + full / 2 + hold
        times["rise_held"] = times["fall_held"] + hold
        times["fall_gap"] = times["rise_held"] + hold
        data_at = times["fall_gap"] + hold
        times["rise_gap"] = data_at + 0.5e-9 + full / 2
        times["fall_low"] = times["rise_gap"] + hold
        times["rise_low"] = times["fall_low"] + hold
        stop = times["rise_low"] + hold
        for name in ("fall_held", "rise_held", "fall_gap"):
            seq.move(reg.clock, 1 if name.startswith("rise") else 0, times[name], slew)
        seq.move(reg.data, 0, data_at)
        for name in ("rise_gap", "fall_low", "rise_low"):
            seq.move(reg.clock, 1 if name.startswith("rise") else 0, times[name], slew)
        ends = {"fall_held": times["rise_held"], "rise_held": times["fall_gap"],
                "fall_low": times["rise_low"], "rise_low": stop + full / 2}
        for name in found:
            start, end = times[name] - full / 2, ends[name] - full / 2
            seq.measures.update(window_measures(name, bench, reg.clock, start, end))
            seq.measures[f"{name}_end"] = f"find v({bench.node(reg.output)}) at={end:.6g}"
        values = seq.run(session, load, stop, STEP_TABLE)
        what = f"{bench.source.name} clock power {slew:.3g}"
        for name in found:
            settled(values, f"{name}_end", vdd if "held" in name else 0.0, bench, what)
            start, end = times[name] - full / 2, ends[name] - full / 2
            found[name].append(energy(values, name, bench, start, end, 0.0))
        charges.append((-values["rise_held_input"] / vdd, values["fall_held_input"] / vdd))
    found["capacitance"] = charges[2]
    return found


def clear_pulse(bench, reg, slew, load, clock_level, data_level, stored):
    """Inputs of a clear pulse at 4 ns on a stored output, with clock and data set."""
    full = ramp(slew)
    hold = settle(slew, load)
    seq = Sequence(bench, reg).released(data=stored)
    seq.move(reg.clock, 1, 1.5e-9)
    if not clock_level:
        seq.move(reg.clock, 0, 2.5e-9)
    if data_level != stored:
        seq.move(reg.data, data_level, 3.0e-9)
    assert_at = 4.0e-9 + full / 2
    seq.move(reg.clear, 0, assert_at, slew)
    release_at = assert_at + hold
    seq.move(reg.clear, 1, release_at, slew)
    return seq, assert_at, release_at, release_at + hold


def clear_point(session, bench, reg, slew, load, clock_level, data_level):
    """Clear asserted with the output high, in one side state of clock and data."""
    vdd = bench.vdd
    full = ramp(slew)
    seq, assert_at, release_at, stop = clear_pulse(bench, reg, slew, load, clock_level,
                                                   data_level, stored=1)

    start_one, end_one = assert_at - full / 2, release_at - full / 2
    seq.measures.update(edge_measures("q_fall", bench, reg.output, "fall", start_one))
    seq.measures.update(window_measures("assert", bench, reg.clear, start_one, end_one))
    seq.measures.update(window_measures("release", bench, reg.clear, end_one, stop))
    seq.measures["before"] = f"find v({bench.node(reg.output)}) at={start_one:.6g}"
    seq.measures["asserted"] = f"find v({bench.node(reg.output)}) at={end_one:.6g}"
    seq.measures["released"] = f"find v({bench.node(reg.output)}) at={stop:.6g}"

    values = seq.run(session, load, stop, table_step(bench.source.name, load))
    what = f"{bench.source.name} clear {slew:.3g} {load:.3g} clock {clock_level} data {data_level}"
    settled(values, "before", vdd, bench, what)
    settled(values, "asserted", 0.0, bench, what)
    settled(values, "released", 0.0, bench, what)
    delay, transition = edge_result(values, "q_fall", assert_at, what)
    return {
        "delay":       delay,
        "transition":  transition,
        "energy":      energy(values, "assert", bench, start_one, end_one, 0.0),
        "release":     energy(values, "release", bench, end_one, stop, 0.0),
        "input_fall":  values["assert_input"] / vdd,
        "input_rise":  -values["release_input"] / vdd,
    }


def clear_table(session, bench, reg, clock_level, data_level):
    loads = list(table_loads(bench.source.name))
    table = {key: [[None] * len(loads) for _ in SLEWS]
             for key in ("cell_fall", "fall_transition", "fall_power")}
    release = []
    capacitance = None
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            point = clear_point(session, bench, reg, slew, load, clock_level, data_level)
            table["cell_fall"][i][j] = point["delay"]
            table["fall_transition"][i][j] = point["transition"]
            table["fall_power"][i][j] = point["energy"]
            if j == 0:
                release.append(point["release"])
            if (i, j) == (2, 2):
                capacitance = (point["input_rise"], point["input_fall"])
    return {"state": {reg.clock: clock_level, reg.data: data_level}, "tables": table,
            "release_power": release, "capacitance": capacitance}


def clear_still_point(session, bench, reg, slew, clock_level, data_level):
    """Clear pulsed with the output already low, in one side state of clock and data."""
    full = ramp(slew)
    load = table_loads(bench.source.name)[0]
    seq, assert_at, release_at, stop = clear_pulse(bench, reg, slew, load, clock_level,
                                                   data_level, stored=0)

    start_one, end_one = assert_at - full / 2, release_at - full / 2
    seq.measures.update(window_measures("assert", bench, reg.clear, start_one, end_one))
    seq.measures["highest"] = f"max v({bench.node(reg.output)}) from=1e-9 to={stop:.6g}"

    values = seq.run(session, load, stop, STEP_TABLE)
    what = (f"{bench.source.name} clear with the output low {slew:.3g} "
            f"clock {clock_level} data {data_level}")
    settled(values, "highest", 0.0, bench, what, share=HELD_SHARE)
    return energy(values, "assert", bench, start_one, end_one, 0.0)


def clear_still_table(session, bench, reg, clock_level, data_level):
    return {"fall_power": [clear_still_point(session, bench, reg, slew, clock_level, data_level)
                           for slew in SLEWS]}


def data_power(session, bench, reg):
    """Energy and charge of data edges with the clock low and the output still."""
    vdd = bench.vdd
    load = table_loads(bench.source.name)[0]
    rise, fall, charges = [], [], []
    for slew in SLEWS:
        full = ramp(slew)
        hold = settle(slew, load)
        seq = Sequence(bench, reg)
        seq.move(reg.clear, 1, 0.5e-9)
        first = 1.5e-9 + full / 2
        second = first + hold
        stop = second + hold
        seq.move(reg.data, 1, first, slew)
        seq.move(reg.data, 0, second, slew)
        seq.measures.update(window_measures("one", bench, reg.data, first - full / 2,
                                            second - full / 2))
        seq.measures.update(window_measures("two", bench, reg.data, second - full / 2, stop))
        seq.measures["still"] = f"max v({bench.node(reg.output)}) from=1e-9 to={stop:.6g}"
        values = seq.run(session, load, stop, STEP_TABLE)
        settled(values, "still", 0.0, bench, f"{bench.source.name} data power",
                share=HELD_SHARE)
        rise.append(energy(values, "one", bench, first - full / 2, second - full / 2, 0.0))
        fall.append(energy(values, "two", bench, second - full / 2, stop, 0.0))
        charges.append((-values["one_input"] / vdd, values["two_input"] / vdd))
    return {"rise_power": rise, "fall_power": fall, "capacitance": charges[2]}


def steady(early, late, what):
    """Supply current that has stopped moving by the end of a leakage run."""
    if abs(early - late) > LEAKAGE_SETTLED * abs(late):
        raise CharacterisationError(f"{what}: supply current {early:.4g} A at "
                                    f"{LEAKAGE_STOP / 10:.3g} s and {late:.4g} A at "
                                    f"{LEAKAGE_STOP:.3g} s")


def register_leakage(session, bench, reg):
    """Supply power in each state of clock, data, clear and stored output."""
    vdd = bench.vdd
    states = []
    for clear, clock, data, stored in itertools.product((0, 1), repeat=4):
        if not clear and stored:
            continue
        seq = Sequence(bench, reg)
        seq.move(reg.clear, 1, 0.5e-9)
        if stored:
            seq.move(reg.data, 1, 1.0e-9)
        seq.move(reg.clock, 1, 2.0e-9)
        if not clock:
            seq.move(reg.clock, 0, 3.0e-9)
        if data != stored:
            seq.move(reg.data, data, 4.0e-9)
        if not clear:
            seq.move(reg.clear, 0, 6.0e-9)
        seq.measures["early"] = f"find i(vvdd) at={LEAKAGE_STOP / 10:.6g}"
        seq.measures["supply"] = f"find i(vvdd) at={LEAKAGE_STOP:.6g}"
        seq.measures["output"] = f"find v({bench.node(reg.output)}) at={LEAKAGE_STOP:.6g}"
        values = seq.run(session, LOADS[0], LEAKAGE_STOP, LEAKAGE_STOP / 10)
        what = f"{bench.source.name} leakage state {clear}{clock}{data}{stored}"
        settled(values, "output", stored * vdd, bench, what)
        steady(need(values, "early", what), need(values, "supply", what), what)
        state = {reg.clock: clock, reg.data: data, reg.clear: clear, reg.output: stored}
        states.append({"state": state, "power": leakage_power(values["supply"], bench, what)})
    return states


# ----------------------------------------------------------------------------
# Flip-flop constraints
# ----------------------------------------------------------------------------

def output_checks(seq, bench, reg, edge, after, stop):
    """Measures of a captured edge: its time, a later opposite crossing, the end level."""
    vdd = bench.vdd
    node = bench.node(reg.output)
    other = "fall" if edge == "rise" else "rise"
    seq.measures["captured"] = crossing(node, DELAY_SHARE * vdd, edge, after)
    seq.measures["back"] = crossing(node, DELAY_SHARE * vdd, other, after)
    seq.measures["end"] = f"find v({node}) at={stop:.6g}"


def captured(values, bench, edge, clock_middle, reference):
    """Output moved in time, once, and stayed."""
    when = values.get("captured")
    end = need(values, "end", "constraint run")
    level = bench.vdd if edge == "rise" else 0.0
    return (when is not None and values.get("back") is None
            and when - clock_middle <= PUSHOUT * reference
            and abs(end - level) <= HELD_SHARE * bench.vdd)


def setup_trial(session, bench, reg, edge, reference):
    """Data settles the given time before the clock's 50 % point."""
    def passes(data_slew, clock_slew, offset):
        seq = Sequence(bench, reg)
        seq.move(reg.clear, 1, 0.5e-9)
        start = 1.0e-9
        if edge == "fall":
            seq.move(reg.data, 1, 1.0e-9)
            seq.move(reg.clock, 1, 1.5e-9)
            seq.move(reg.clock, 0, 2.5e-9)
            start = 3.0e-9
        clock_at = start + max(offset, 0) + ramp(data_slew) + ramp(clock_slew)
        seq.move(reg.data, 1 if edge == "rise" else 0, clock_at - offset, data_slew)
        seq.move(reg.clock, 1, clock_at, clock_slew)
        stop = clock_at + max(-offset, 0) + settle(clock_slew, CONSTRAINT_LOAD)
        output_checks(seq, bench, reg, edge, clock_at - ramp(clock_slew) / 2, stop)
        values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
        return captured(values, bench, edge, clock_at, reference(clock_slew, edge))
    return passes


def hold_trial(session, bench, reg, edge, reference):
    """Data moves to its new level the given time after the clock's 50 % point."""
    captured_edge = "fall" if edge == "rise" else "rise"

    def passes(data_slew, clock_slew, offset):
        seq = Sequence(bench, reg)
        seq.move(reg.clear, 1, 0.5e-9)
        if edge == "rise":
            seq.move(reg.data, 1, 1.0e-9)
            seq.move(reg.clock, 1, 1.5e-9)
            seq.move(reg.clock, 0, 2.5e-9)
            seq.move(reg.data, 0, 3.0e-9)
            start = 3.5e-9
        else:
            seq.move(reg.data, 1, 1.0e-9)
            start = 1.5e-9
        clock_at = start + max(-offset, 0) + ramp(data_slew) + ramp(clock_slew)
        seq.move(reg.clock, 1, clock_at, clock_slew)
        seq.move(reg.data, 1 if edge == "rise" else 0, clock_at + offset, data_slew)
        stop = clock_at + max(offset, 0) + settle(clock_slew, CONSTRAINT_LOAD)
        output_checks(seq, bench, reg, captured_edge, clock_at - ramp(clock_slew) / 2, stop)
        values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
        return captured(values, bench, captured_edge, clock_at,
                        reference(clock_slew, captured_edge))
    return passes


def recovery_trial(session, bench, reg, reference):
    """Clear released the given time before the clock's 50 % point."""
    def passes(clear_slew, clock_slew, offset):
        seq = Sequence(bench, reg)
        seq.move(reg.data, 1, 0.5e-9)
        clock_at = 1.0e-9 + max(offset, 0) + ramp(clear_slew) + ramp(clock_slew)
        seq.move(reg.clear, 1, clock_at - offset, clear_slew)
        seq.move(reg.clock, 1, clock_at, clock_slew)
        stop = clock_at + max(-offset, 0) + settle(clock_slew, CONSTRAINT_LOAD)
        output_checks(seq, bench, reg, "rise", clock_at - ramp(clock_slew) / 2, stop)
        values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
        return captured(values, bench, "rise", clock_at, reference(clock_slew, "rise"))
    return passes


def removal_trial(session, bench, reg):
    """Clear released the given time after the clock's 50 % point; the output stays low."""
    def passes(clear_slew, clock_slew, offset):
        seq = Sequence(bench, reg)
        seq.move(reg.data, 1, 0.5e-9)
        clock_at = 1.0e-9 + max(-offset, 0) + ramp(clear_slew) + ramp(clock_slew)
        seq.move(reg.clock, 1, clock_at, clock_slew)
        seq.move(reg.clear, 1, clock_at + offset, clear_slew)
        stop = clock_at + max(offset, 0) + settle(clock_slew, CONSTRAINT_LOAD)
        node = bench.node(reg.output)
        seq.measures["highest"] = f"max v({node}) from=0.2e-9 to={stop:.6g}"
        values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
        return need(values, "highest", "removal run") <= HELD_SHARE * bench.vdd
    return passes


def pulse_trial(session, bench, reg, kind, reference):
    """Shortest pulse, 50 % to 50 %, after which the register holds its new state."""
    def passes(slew, width):
        seq = Sequence(bench, reg)
        node = bench.node(reg.output)
        start = 2.0e-9 + ramp(slew)
        stop = start + width + settle(slew, CONSTRAINT_LOAD)
        if kind == "clock_high":
            seq.move(reg.clear, 1, 0.5e-9)
            seq.move(reg.data, 1, 1.0e-9)
            seq.waves[reg.clock].pulse(bench.vdd, start, width, slew)
            output_checks(seq, bench, reg, "rise", start - ramp(slew) / 2, stop)
            values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
            return captured(values, bench, "rise", start, reference(slew, "rise"))
        if kind == "clock_low":
            seq.move(reg.clock, 1, 0.5e-9)
            seq.move(reg.clear, 1, 1.0e-9)
            seq.move(reg.data, 1, 1.5e-9)
            seq.waves[reg.clock].pulse(0.0, start, width, slew)
            output_checks(seq, bench, reg, "rise", start - ramp(slew) / 2, stop)
            values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
            return captured(values, bench, "rise", start + width, reference(slew, "rise"))
        seq.move(reg.clear, 1, 0.5e-9)
        seq.move(reg.data, 1, 1.0e-9)
        seq.move(reg.clock, 1, 1.2e-9)
        seq.move(reg.clock, 0, 1.7e-9)
        start += 0.5e-9
        stop += 0.5e-9
        seq.waves[reg.clear].pulse(0.0, start, width, slew)
        seq.measures["captured"] = crossing(node, DELAY_SHARE * bench.vdd, "fall",
                                            start - ramp(slew) / 2)
        seq.measures["back"] = crossing(node, DELAY_SHARE * bench.vdd, "rise",
                                        start - ramp(slew) / 2)
        seq.measures["end"] = f"find v({node}) at={stop:.6g}"
        values = seq.run(session, CONSTRAINT_LOAD, stop, STEP_SEARCH)
        return (values.get("captured") is not None and values.get("back") is None
                and need(values, "end", "pulse run") <= HELD_SHARE * bench.vdd)
    return passes


def pulse_table(passes):
    """Shortest pulse at each constraint slew, each from its neighbour's result."""
    values, total, previous = [], 0, None
    for slew in CONSTRAINT_SLEWS:
        if previous is None:
            low, high = 0.0, FIRST_BRACKET
        else:
            low, high = previous - NEXT_BRACKET / 2, previous + NEXT_BRACKET / 2
        value, count = bisect(lambda width, slew=slew: passes(slew, width), low, high)
        values.append(value)
        previous = value
        total += count
    return values, total


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Job:
    name:   str
    bench:  Bench
    work:   object                   # callable(session) -> result
    result: object = None
    runs:   int = 0
    time:   float = 0.0


def run_jobs(jobs, workers, folder):
    folders = queue.Queue()
    for index in range(workers):
        folders.put(Path(folder) / f"worker{index}")

    def execute(job):
        place = folders.get()
        start = time.perf_counter()
        try:
            with job.bench.session(place) as session:
                job.result = job.work(session)
                job.runs = session.runs
        finally:
            folders.put(place)
        job.time = time.perf_counter() - start
        return job

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job in pool.map(execute, jobs):
            pass
    return jobs


def reference_delays(clock_table):
    """Clock to Q at the constraint load, by clock slew and output edge."""
    tables = clock_table["tables"]
    index = {slew: SLEWS.index(slew) for slew in CONSTRAINT_SLEWS}
    load = LOADS.index(CONSTRAINT_LOAD)

    def reference(slew, edge):
        return tables[f"cell_{edge}"][index[slew]][load]
    return reference


def first_jobs(bench):
    source = bench.source
    jobs = []
    if source.flipflop:
        reg = register(source)
        jobs.append(Job("clock", bench, lambda s: clock_to_output_table(s, bench, reg)))
        jobs.append(Job("clock_power", bench, lambda s: clock_power(s, bench, reg)))
        for clock_level, data_level in itertools.product((0, 1), repeat=2):
            jobs.append(Job(f"clear{clock_level}{data_level}", bench,
                            lambda s, c=clock_level, d=data_level:
                            clear_table(s, bench, reg, c, d)))
        for clock_level, data_level in itertools.product((0, 1), repeat=2):
            jobs.append(Job(f"clear_still{clock_level}{data_level}", bench,
                            lambda s, c=clock_level, d=data_level:
                            clear_still_table(s, bench, reg, c, d)))
        jobs.append(Job("data", bench, lambda s: data_power(s, bench, reg)))
        jobs.append(Job("leakage", bench, lambda s: register_leakage(s, bench, reg)))
        return jobs
    for output, function in source.function.items():
        arcs, quiet = combinational_arcs(bench.inputs, function, output)
        for arc in arcs:
            for state in arc.states:
                jobs.append(Job(f"arc {arc.pin} {arc.sense} {condition(state)}", bench,
                                lambda s, a=arc, st=state: combinational_table(s, bench, a, st)))
        for still in quiet:
            for state in still.states:
                jobs.append(Job(f"quiet {still.pin} {condition(state)}", bench,
                                lambda s, p=still.pin, st=state: quiet_table(s, bench, p, st)))
    jobs.append(Job("leakage", bench, lambda s: combinational_leakage(s, bench)))
    return jobs


def second_jobs(bench, results):
    if not bench.source.flipflop:
        return []
    reg = register(bench.source)
    reference = reference_delays(results["clock"])

    def table(trial):
        return lambda s: constraint_table(trial(s))

    def pulses(kind):
        return lambda s: pulse_table(pulse_trial(s, bench, reg, kind, reference))

    return [
        Job("setup_rise", bench, table(lambda s: setup_trial(s, bench, reg, "rise", reference))),
        Job("setup_fall", bench, table(lambda s: setup_trial(s, bench, reg, "fall", reference))),
        Job("hold_rise", bench, table(lambda s: hold_trial(s, bench, reg, "rise", reference))),
        Job("hold_fall", bench, table(lambda s: hold_trial(s, bench, reg, "fall", reference))),
        Job("recovery", bench, table(lambda s: recovery_trial(s, bench, reg, reference))),
        Job("removal", bench, table(lambda s: removal_trial(s, bench, reg))),
        Job("clock_high", bench, pulses("clock_high")),
        Job("clock_low", bench, pulses("clock_low")),
        Job("clear_low", bench, pulses("clear_low")),
    ]


# ----------------------------------------------------------------------------
# Results in Liberty units
# ----------------------------------------------------------------------------

def scaled(table, factor):
    if isinstance(table[0], list):
        return [[value * factor for value in row] for row in table]
    return [value * factor for value in table]


def delay_tables(tables):
    out = {}
    for key, table in tables.items():
        factor = PJ if key.endswith("power") else NS
        out[key] = scaled(table, factor)
    return out


def greater_capacitance(pins, pin, pair):
    rise, fall = pair
    entry = pins[pin]
    entry["rise_capacitance"] = max(entry.get("rise_capacitance", 0.0), rise * PF)
    entry["fall_capacitance"] = max(entry.get("fall_capacitance", 0.0), fall * PF)


def assemble(bench, jobs, footprint):
    source = bench.source
    results = {job.name: job.result for job in jobs}
    cell_result = {
        "cell":    source.name,
        "area":    footprint,
        "pins":    {},
        "timing":  [],
        "power":   [],
        "constraints": [],
        "pulses":  [],
        "leakage": [],
        "ff":      dict(source.flipflop),
        "runs":    sum(job.runs for job in jobs),
    }
    pins = cell_result["pins"]
    for pin in bench.inputs:
        pins[pin] = {"direction": "input"}
    for pin in bench.outputs:
        pins[pin] = {"direction": "output"}
        if pin in source.function:
            pins[pin]["function"] = source.function[pin]

    if source.flipflop:
        assemble_register(bench, results, cell_result)
    else:
        assemble_logic(bench, results, cell_result)

    # A cell without inputs has one state, which needs no when.
    leakage = results["leakage"]
    cell_result["leakage"] = [{"when": condition(entry["state"]) if bench.inputs else None,
                               "value": entry["power"] * PW} for entry in leakage]
    for pin in bench.inputs:
        if "rise_capacitance" not in pins[pin]:
            raise CharacterisationError(f"{source.name}: no capacitance for {pin}")
    return cell_result


def assemble_logic(bench, results, cell_result):
    pins = cell_result["pins"]
    for output, function in bench.source.function.items():
        arcs, quiet = combinational_arcs(bench.inputs, function, output)
        for pin in bench.inputs:
            measured = []
            for arc in arcs:
                if arc.pin != pin:
                    continue
                for state in arc.states:
                    found = results[f"arc {arc.pin} {arc.sense} {condition(state)}"]
                    measured.append((arc.sense, state, found))
                    greater_capacitance(pins, pin, found["capacitance"])
            if not measured:
                continue
            senses = {sense for sense, _, _ in measured}
            timing_keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
            if len(senses) > 1:
                for sense, state, found in measured:
                    cell_result["timing"].append({
                        "pin": output, "related": pin, "type": "combinational",
                        "sense": sense, "when": condition(state),
                        "tables": delay_tables({key: found["tables"][key]
                                                for key in timing_keys})})
            worst_tables = {key: worst([found["tables"][key] for _, _, found in measured])
                            for key in timing_keys}
            cell_result["timing"].append({
                "pin": output, "related": pin, "type": "combinational",
                "sense": senses.pop() if len(senses) == 1 else "non_unate", "when": None,
                "tables": delay_tables(worst_tables)})
            if len(measured) > 1:
                for _, state, found in measured:
                    cell_result["power"].append({
                        "pin": output, "related": pin, "when": condition(state),
                        "tables": delay_tables({key: found["tables"][key]
                                                for key in ("rise_power", "fall_power")})})
            else:
                found = measured[0][2]
                cell_result["power"].append({
                    "pin": output, "related": pin, "when": None,
                    "tables": delay_tables({key: found["tables"][key]
                                            for key in ("rise_power", "fall_power")})})
        for still in quiet:
            for state in still.states:
                found = results[f"quiet {still.pin} {condition(state)}"]
                greater_capacitance(pins, still.pin, found["capacitance"])
                cell_result["power"].append({
                    "pin": still.pin, "related": None, "when": condition(state),
                    "tables": {"rise_power": scaled(found["rise_power"], PJ),
                               "fall_power": scaled(found["fall_power"], PJ)}})


def assemble_register(bench, results, cell_result):
    reg = register(bench.source)
    pins = cell_result["pins"]
    pins[reg.clock]["clock"] = True
    clock = results["clock"]
    clears = [results[f"clear{c}{d}"] for c, d in itertools.product((0, 1), repeat=2)]

    timing = cell_result["timing"]
    timing.append({"pin": reg.output, "related": reg.clock, "type": "rising_edge",
                   "sense": "non_unate", "when": None,
                   "tables": delay_tables({key: clock["tables"][key] for key in (
                       "cell_rise", "rise_transition", "cell_fall", "fall_transition")})})
    timing.append({"pin": reg.output, "related": reg.clear, "type": "clear",
                   "sense": "positive_unate", "when": None,
                   "tables": delay_tables({key: worst([found["tables"][key] for found in clears])
                                           for key in ("cell_fall", "fall_transition")})})

    power = cell_result["power"]
    power.append({"pin": reg.output, "related": reg.clock, "when": None,
                  "tables": delay_tables({key: clock["tables"][key]
                                          for key in ("rise_power", "fall_power")})})
    # A clear draws an energy that depends on CLK and D, and most in the state
    # where the transparent master holds D high, so each state has its group.
    for found in clears:
        power.append({"pin": reg.output, "related": reg.clear, "when": condition(found["state"]),
                      "tables": {"fall_power": scaled(found["tables"]["fall_power"], PJ)}})
    held = results["clock_power"]
    for when, rise, fall in (
            (f"{reg.clear}&{reg.data}&{reg.output}", "rise_held", "fall_held"),
            (f"{reg.clear}&!{reg.data}&!{reg.output}", "rise_low", "fall_low")):
        power.append({"pin": reg.clock, "related": None, "when": when,
                      "tables": {"rise_power": scaled(held[rise], PJ),
                                 "fall_power": scaled(held[fall], PJ)}})
    data = results["data"]
    power.append({"pin": reg.data, "related": None,
                  "when": f"{reg.clear}&!{reg.clock}&!{reg.output}",
                  "tables": {"rise_power": scaled(data["rise_power"], PJ),
                             "fall_power": scaled(data["fall_power"], PJ)}})
    # The clear pin's own groups hold the edges that leave the output low: the
    # release after a clear, and an assertion while the output is low already.
    for c, d in itertools.product((0, 1), repeat=2):
        found, still = results[f"clear{c}{d}"], results[f"clear_still{c}{d}"]
        when = condition({reg.clock: c, reg.data: d, reg.output: 0})
        power.append({"pin": reg.clear, "related": None, "when": when,
                      "tables": {"rise_power": scaled(found["release_power"], PJ),
                                 "fall_power": scaled(still["fall_power"], PJ)}})

    greater_capacitance(pins, reg.clock, held["capacitance"])
    greater_capacitance(pins, reg.data, data["capacitance"])
    for found in clears:
        greater_capacitance(pins, reg.clear, found["capacitance"])

    constraints = cell_result["constraints"]
    constraints.append({"pin": reg.data, "related": reg.clock, "type": "setup_rising",
                        "rise_constraint": scaled(results["setup_rise"][0], NS),
                        "fall_constraint": scaled(results["setup_fall"][0], NS)})
    constraints.append({"pin": reg.data, "related": reg.clock, "type": "hold_rising",
                        "rise_constraint": scaled(results["hold_rise"][0], NS),
                        "fall_constraint": scaled(results["hold_fall"][0], NS)})
    constraints.append({"pin": reg.clear, "related": reg.clock, "type": "recovery_rising",
                        "rise_constraint": scaled(results["recovery"][0], NS)})
    constraints.append({"pin": reg.clear, "related": reg.clock, "type": "removal_rising",
                        "rise_constraint": scaled(results["removal"][0], NS)})
    cell_result["pulses"] = [
        {"pin": reg.clock, "rise_constraint": scaled(results["clock_high"][0], NS),
         "fall_constraint": scaled(results["clock_low"][0], NS)},
        {"pin": reg.clear, "fall_constraint": scaled(results["clear_low"][0], NS)},
    ]


# ----------------------------------------------------------------------------
# Library run
# ----------------------------------------------------------------------------

def characterise(root, corner_names, workers, extracted, lef, work, pdk_root):
    root = Path(root)
    all_corners = ngspice.corners(root / "signoff" / "pecan.limits.toml")
    unknown = [name for name in corner_names if name not in all_corners]
    if unknown:
        raise CharacterisationError(f"no corner {', '.join(unknown)} in the limits file")
    sizes = area.lef_sizes(area.read(lef, "LEF"), str(lef))
    names = sorted(path.stem for path in (root / "cells").glob("*.stick"))
    sources = [cell.load(root / "cells", name) for name in names]
    for source in sources:
        if source.name not in sizes:
            raise CharacterisationError(f"{lef}: no MACRO {source.name}")

    benches = []
    for corner_name in corner_names:
        for source in sources:
            if source.function or source.flipflop:
                netlist = Path(extracted) / f"{source.name}.spice"
                benches.append(Bench(source, all_corners[corner_name], netlist, pdk_root))
    for bench in benches:
        bench.deck()

    start = time.perf_counter()
    first = {id(bench): first_jobs(bench) for bench in benches}
    folder = Path(work)
    run_jobs([job for jobs in first.values() for job in jobs], workers, folder)
    second = {}
    for bench in benches:
        results = {job.name: job.result for job in first[id(bench)]}
        second[id(bench)] = second_jobs(bench, results)
    run_jobs([job for jobs in second.values() for job in jobs], workers, folder)
    elapsed = time.perf_counter() - start

    libraries = {}
    for corner_name in corner_names:
        corner = all_corners[corner_name]
        cells = []
        for source in sources:
            width, height = sizes[source.name]
            footprint = round(width * height, 6)
            bench = next((b for b in benches if b.source is source and b.corner is corner), None)
            if bench is None:
                cells.append({"cell": source.name, "area": footprint, "pins": {},
                              "physical": True})
                continue
            jobs = first[id(bench)] + second[id(bench)]
            cells.append(assemble(bench, jobs, footprint))
        libraries[corner_name] = {"corner": corner, "cells": cells}
    every = [job for jobs in list(first.values()) + list(second.values()) for job in jobs]
    for job in sorted(every, key=lambda job: -job.time)[:8]:
        print(f"{job.bench.source.name:<18} {job.bench.corner.name:<3} {job.name:<28} "
              f"{job.runs:>4} runs {job.time:>6.1f} s")
    runs = sum(job.runs for job in every)
    return libraries, elapsed, runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.characterise")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/pecan_hv.lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--pdk-root", required=True)
    args = parser.parse_args(argv)
    try:
        libraries, elapsed, runs = characterise(args.root, args.corner, args.workers,
                                                args.extracted, args.lef, args.work,
                                                args.pdk_root)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, library in libraries.items():
            path = out / liberty.file_name(library["corner"])
            path.write_text(liberty.library(library["corner"], library["cells"]))
            (Path(args.work) / f"{name}.json").write_text(
                json.dumps(library["cells"], indent=1))
            print(f"wrote {path}")
    except (CharacterisationError, ngspice.SimulationError, cell.CellError,
            area.AreaError) as error:
        print(f"pecan.characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterised {', '.join(args.corner)} with {args.workers} workers: "
          f"{runs} simulations in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

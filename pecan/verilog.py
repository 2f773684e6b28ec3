# ============================================================================
# verilog.py        Verilog models of the cells with Liberty timing
# ============================================================================

import re

from pecan import liberty_reader
from pecan.cell import EXPRESSION


class VerilogError(Exception):
    pass


NAME     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CONSTANT = re.compile(r"(?<![A-Za-z0-9_])[0-9]+(?![A-Za-z0-9_])")


def expression(text, inputs):
    if not EXPRESSION.match(text):
        raise VerilogError(f"function '{text}' holds characters outside ! & | ^ ( )")
    for name in NAME.findall(text):
        if name not in inputs:
            raise VerilogError(f"function '{text}' reads {name}, which is no input")
    for constant in CONSTANT.findall(text):
        if constant not in ("0", "1"):
            raise VerilogError(f"function '{text}' holds the number {constant}, not 0 or 1")
    return CONSTANT.sub(lambda found: f"1'b{found.group()}", text).replace("!", "~")


# ----------------------------------------------------------------------------
# Functional models
# ----------------------------------------------------------------------------

def module(source, timing=None):
    signals = [port for port in source.ports if port.name not in ("VDD", "VSS")]
    inputs = {port.name for port in signals if port.direction == "input"}
    names = ", ".join(port.name for port in signals)

    lines = ["`celldefine", f"module {source.name}" + (f" ({names});" if names else ";")]
    for port in signals:
        lines.append(f"  {port.direction:<6} {port.name};")
    for output, function in source.function.items():
        lines.append(f"  assign {output} = {expression(function, inputs)};")
    for output, state in source.flipflop.items():
        lines += register(output, state, inputs)
    if timing is not None and (source.function or source.flipflop):
        lines += specify(source, timing)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def register(output, state, inputs):
    clock = state["clocked_on"]
    if clock not in inputs:
        raise VerilogError(f"{output} is clocked on {clock}, which is no input")
    data = expression(state["next_state"], inputs)
    lines = [f"  reg    {output};"]
    clear = state.get("clear")
    if not clear:
        return lines + [f"  always @(posedge {clock})", f"    {output} <= {data};"]

    inverted, pin = clear_pin(output, clear, inputs)
    asserted = expression(clear, inputs)
    events = f"posedge {clock} or {'negedge' if inverted else 'posedge'} {pin}"
    uncleared, wake = f"{output}_uncleared", f"{output}_wake"

    # A start state or a deposit made while the clear is held meets no edge of
    # the clear pin, so simulation also wakes the register while it stays
    # uncleared. Icarus sees the wire rise at time zero. Verilator takes its
    # edge history before it settles, so it sees the rise on wake, whose start
    # value is 0. Synthesis reads the plain list, as Yosys takes each edge in
    # it for a clock or an asynchronous control of its own.
    return lines + [
        "`ifdef SYNTHESIS",
        f"  always @({events})",
        "`else",
        f"  wire   {uncleared} = {asserted} & ({output} !== 1'b0);",
        f"  reg    {wake} = 1'b0;",
        f"  always @(*) {wake} = {uncleared};",
        f"  always @({events} or posedge {wake})",
        "`endif",
        f"    if ({asserted}) {output} <= 1'b0;",
        f"    else {output} <= {data};",
    ]


def clear_pin(output, clear, inputs):
    single = re.match(r"^(!?)\s*(\w+)$", clear)
    if not single or single.group(2) not in inputs:
        raise VerilogError(f"clear of {output} must be one input, inverted or not")
    inverted, pin = single.groups()
    return bool(inverted), pin


# ----------------------------------------------------------------------------
# Specify blocks
# ----------------------------------------------------------------------------

DELAY_ENTRY      = (1, 1)      # index_1, index_2 of the 5 x 5 delay tables
CONSTRAINT_ENTRY = (1, 1)      # centre of the 3 x 3 constraint tables
WIDTH_ENTRY      = 1           # centre of the 3-entry pulse width tables

TABLES = {
    # kind         entry             shape   variable_1, variable_2
    "delay":      (DELAY_ENTRY,      (5, 5), ("input_net_transition",
                                              "total_output_net_capacitance")),
    "constraint": (CONSTRAINT_ENTRY, (3, 3), ("constrained_pin_transition",
                                              "related_pin_transition")),
}
SENSE = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
CONDITION = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")
LOGICAL = {"&": " && ", "|": " || "}


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def condition(when, inputs, where):
    tokens, end = [], 0
    for match in CONDITION.finditer(when):
        if match.start() != end:
            break
        tokens.append(match.group(1))
        end = match.end()
    if end != len(when.rstrip()) or not tokens:
        raise VerilogError(f"{where}: when '{when}' holds characters outside ! & | ( )")
    for token in tokens:
        if NAME.fullmatch(token) and token not in inputs:
            raise VerilogError(f"{where}: when '{when}' reads {token}, which is no input")
    return "".join(LOGICAL.get(token, token) for token in tokens)


def read_table(table):
    """Place, indices, values and template of one Liberty table."""
    try:
        index_1, index_2, values = liberty_reader.table(table)
        template = liberty_reader.template(table)
    except liberty_reader.LibertyError as error:
        raise VerilogError(str(error)) from None
    return f"{table.source}:{table.line}", index_1, index_2, values, template


class Timing:
    """Table entries of one Liberty, and the index values they were read at."""

    def __init__(self, liberty):
        self.liberty = liberty
        self.points  = {}          # kind -> (index_1, index_2, table read first)
        self.loads   = {}          # cell -> (load of its path delays, table read first)
        if liberty.kind != "library":
            raise VerilogError(f"{liberty.source}: begins with {liberty.kind}, not library")
        time_unit = liberty.attributes.get("time_unit")
        if time_unit != "1ns":
            raise VerilogError(f"{liberty.source}: time_unit is {time_unit}, "
                               f"the timescale needs 1ns")
        load_unit = liberty.complex.get("capacitive_load_unit")
        if not load_unit or [item.lower() for item in load_unit[0]] != ["1", "pf"]:
            raise VerilogError(f"{liberty.source}: capacitive_load_unit is {load_unit}, "
                               f"1 pf expected")

    def cell(self, name):
        found = self.liberty.find("cell", name)
        if len(found) != 1:
            count = "no" if not found else f"{len(found)} of"
            raise VerilogError(f"{self.liberty.source}: {self.liberty.describe()} holds "
                               f"{count} cell {name}, one expected")
        return CellTiming(self, found[0])

    def entry(self, table, kind, cell=None):
        position, shape, variables = TABLES[kind]
        where, index_1, index_2, values, template = read_table(table)
        if index_2 is None or (len(index_1), len(index_2)) != shape:
            raise VerilogError(f"{where}: {table.describe()} is not a {shape[0]} x {shape[1]} "
                               f"table")
        named = liberty_reader.variables(template)
        if named != variables:
            raise VerilogError(f"{where}: template {template.name} has variables {named}, "
                               f"{variables} expected")

        # One index point per kind, but the load of a delay per cell, as its
        # tables scale with the cell's drive
        row, column = position
        point = (index_1[row], index_2[column])
        if kind == "delay":
            first = self.points.setdefault(kind, (point[0], None, where))
            own = self.loads.setdefault(cell, (point[1], where))
            if first[0] != point[0] or own[0] != point[1]:
                raise VerilogError(f"{where}: {table.describe()} has {point} at entry "
                                   f"{position}, the table at {first[2]} has transition "
                                   f"{first[0]} and the table at {own[1]} load {own[0]}")
            return values[row][column]
        first = self.points.setdefault(kind, point + (where,))
        if first[:2] != point:
            raise VerilogError(f"{where}: {table.describe()} has {point} at entry {position}, "
                               f"the table at {first[2]} has {first[:2]}")
        return values[row][column]

    def load(self, cell):
        return self.loads[cell][0]

    def width_entry(self, table):
        where, index_1, index_2, values, template = read_table(table)
        if index_2 is not None or len(index_1) != 3:
            raise VerilogError(f"{where}: {table.describe()} is not a 3-entry table")
        variable = liberty_reader.variables(template)[0]
        if variable != "related_pin_transition":
            raise VerilogError(f"{where}: template {template.name} has variable {variable}, "
                               f"related_pin_transition expected")
        transition = index_1[WIDTH_ENTRY]
        first = self.points.setdefault("width", (transition, None, where))
        if first[0] != transition:
            raise VerilogError(f"{where}: {table.describe()} has {transition} at entry "
                               f"{WIDTH_ENTRY}, the table at {first[2]} has {first[0]}")
        return values[WIDTH_ENTRY]

    def notes(self):
        name, lines = self.liberty.name, []
        if "delay" in self.points:
            transition = self.points["delay"][0]
            lines.append(f"// Path delays are cell_rise and cell_fall at input transition "
                         f"{transition:g} ns of {name}, into the load that each model names.")
        if "constraint" in self.points:
            constrained, related, _ = self.points["constraint"]
            lines.append(f"// Timing checks are rise_constraint and fall_constraint at "
                         f"constrained pin transition {constrained:g} ns and related pin "
                         f"transition {related:g} ns of {name}.")
        if "width" in self.points:
            transition = self.points["width"][0]
            lines.append(f"// Pulse widths are the rise_constraint (high pulse) and "
                         f"fall_constraint (low pulse) of min_pulse_width at transition "
                         f"{transition:g} ns of {name}.")
        return lines


class CellTiming:
    """Arcs of one Liberty cell, each marked once it is written or set aside."""

    def __init__(self, timing, group):
        self.timing = timing
        self.group  = group
        self.used   = set()

    def where(self, group=None):
        group = group or self.group
        return f"{group.source}:{group.line}: {self.group.name}"

    def pin(self, name):
        found = self.group.find("pin", name)
        if len(found) != 1:
            count = "no" if not found else f"{len(found)} of"
            raise VerilogError(f"{self.where()} has {count} pin {name}, one expected")
        return found[0]

    def arcs(self, pin, related):
        return [group for group in pin.find("timing")
                if related in group.attributes.get("related_pin", "").split()]

    def arc(self, pin, related, timing_type):
        found = [group for group in self.arcs(pin, related)
                 if group.attributes.get("timing_type") == timing_type]
        if len(found) != 1:
            count = "no" if not found else f"{len(found)}"
            raise VerilogError(f"{self.where(pin)} has {count} {timing_type} arcs from "
                               f"{related} to {pin.name}, one expected")
        self.used.add(id(found[0]))
        return found[0]

    def value(self, arc, table, kind):
        found = arc.find(table)
        if len(found) != 1:
            related = arc.attributes.get("related_pin")
            raise VerilogError(f"{self.where(arc)} arc from {related} to {arc.parent.name} "
                               f"has {len(found) or 'no'} {table}, one expected")
        return number(self.timing.entry(found[0], kind, self.group.name))

    def width(self, pin, table):
        arc = self.arc(pin, pin.name, "min_pulse_width")
        found = arc.find(table)
        if len(found) != 1:
            raise VerilogError(f"{self.where(arc)} pulse width of {pin.name} has "
                               f"{len(found) or 'no'} {table}, one expected")
        return number(self.timing.width_entry(found[0]))

    def check_all_used(self):
        for pin in self.group.find("pin"):
            for arc in pin.find("timing"):
                if id(arc) not in self.used:
                    raise VerilogError(
                        f"{self.where(arc)} {arc.attributes.get('timing_type')} arc from "
                        f"{arc.attributes.get('related_pin')} to {pin.name} has no place "
                        f"in the Verilog model")


def specify(source, timing):
    """Specify block of a cell with an input and an output, none for a tie cell."""
    inputs = [port.name for port in source.ports if port.direction == "input"]
    cell = timing.cell(source.name)
    paths, checks = [], []
    for output, function in source.function.items():
        paths += combinational(cell, output, function, inputs)
    for output, state in source.flipflop.items():
        more_paths, more_checks = sequential(cell, output, state, inputs)
        paths += more_paths
        checks += more_checks
    cell.check_all_used()
    if not inputs:
        return []
    if not paths:
        raise VerilogError(f"{cell.where()} has inputs {', '.join(inputs)} and no path "
                           f"to an output")
    into = [f"// Path delays into {timing.load(source.name):g} pF"]
    return ["  specify"] + [f"    {line}" for line in into + paths + checks] + ["  endspecify"]


def combinational(cell, output, function, inputs):
    pin = cell.pin(output)
    read = [name for name in inputs if name in NAME.findall(function)]
    lines = []
    for name in read:
        arcs = cell.arcs(pin, name)
        if not arcs:
            raise VerilogError(f"{cell.where(pin)} has no arc from {name} to {output}")
        for arc in arcs:
            if arc.attributes.get("timing_type", "combinational") != "combinational":
                raise VerilogError(f"{cell.where(arc)} arc from {name} to {output} is "
                                   f"{arc.attributes['timing_type']}, not combinational")
        conditional = [arc for arc in arcs if "when" in arc.attributes]
        if not conditional and len(arcs) != 1:
            raise VerilogError(f"{cell.where(pin)} has {len(arcs)} arcs from {name} to "
                               f"{output} without when, one expected")

        # A conditional arc replaces the unconditional one of its pin pair.
        cell.used.update(id(arc) for arc in arcs)
        for arc in conditional or arcs:
            sense = SENSE.get(arc.attributes.get("timing_sense"))
            if sense is None:
                raise VerilogError(f"{cell.where(arc)} arc from {name} to {output} has "
                                   f"timing_sense {arc.attributes.get('timing_sense')}")
            rise = cell.value(arc, "cell_rise", "delay")
            fall = cell.value(arc, "cell_fall", "delay")
            path = f"({name} {sense} {output}) = ({rise}, {fall});"
            if "when" in arc.attributes:
                state = condition(arc.attributes["when"], inputs, cell.where(arc))
                path = f"if ({state}) {path}"
            lines.append(path)
    return lines


def sequential(cell, output, state, inputs):
    clock = state["clocked_on"]
    data = expression(state["next_state"], inputs)
    pin = cell.pin(output)

    # Clock and clear paths
    edge = cell.arc(pin, clock, "rising_edge")
    rise = cell.value(edge, "cell_rise", "delay")
    fall = cell.value(edge, "cell_fall", "delay")
    paths = [f"(posedge {clock} => ({output} +: {data})) = ({rise}, {fall});"]
    clear = state.get("clear")
    if clear:
        inverted, reset = clear_pin(output, clear, inputs)
        asserted = "negedge" if inverted else "posedge"
        arc = cell.arc(pin, reset, "clear")
        paths.append(f"({asserted} {reset} => ({output} +: 1'b0)) = "
                     f"{cell.value(arc, 'cell_fall', 'delay')};")

    # Setup and hold of each data input
    checks = []
    for name in [name for name in inputs if name in NAME.findall(state["next_state"])]:
        data_pin = cell.pin(name)
        setup = cell.arc(data_pin, clock, "setup_rising")
        hold = cell.arc(data_pin, clock, "hold_rising")
        for edge_name, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            checks.append(f"$setuphold(posedge {clock}, {edge_name} {name}, "
                          f"{cell.value(setup, table, 'constraint')}, "
                          f"{cell.value(hold, table, 'constraint')});")

    # Recovery and removal of the clear, which is released on its opposite edge
    if clear:
        reset_pin = cell.pin(reset)
        released, table = ("posedge", "rise_constraint") if inverted else \
                          ("negedge", "fall_constraint")
        recovery = cell.arc(reset_pin, clock, "recovery_rising")
        removal = cell.arc(reset_pin, clock, "removal_rising")
        checks.append(f"$recrem({released} {reset}, posedge {clock}, "
                      f"{cell.value(recovery, table, 'constraint')}, "
                      f"{cell.value(removal, table, 'constraint')});")

    # Pulse widths
    clock_pin = cell.pin(clock)
    checks.append(f"$width(posedge {clock}, {cell.width(clock_pin, 'rise_constraint')});")
    checks.append(f"$width(negedge {clock}, {cell.width(clock_pin, 'fall_constraint')});")
    if clear:
        table = "fall_constraint" if inverted else "rise_constraint"
        checks.append(f"$width({asserted} {reset}, {cell.width(reset_pin, table)});")
    return paths, checks


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def read_liberty(path):
    try:
        return liberty_reader.read(path)
    except liberty_reader.LibertyError as error:
        raise VerilogError(str(error)) from None


def library(header, sources, timing):
    modules = [module(source, timing) for source in sources]
    lines = header + timing.notes() + ["`timescale 1ns/1ps", ""]
    return "\n".join(lines + modules)

# ============================================================================
# datasheet.py        pecan_hv cells beside the kit's cells
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from pecan import liberty, liberty_reader, ngspice
from pecan.liberty_reader import LibertyError


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    cell:        str
    output:      str
    related:     str       # None for a tie cell
    timing_type: str


@dataclass(frozen=True)
class Pair:
    cell:        str
    kit_cell:    str
    output:      str
    related:     str       # None for a tie cell
    timing_type: str

    @property
    def arcs(self):
        """The arc of the pecan_hv cell, then that of the kit's cell."""
        return (Arc(self.cell,     self.output, self.related, self.timing_type),
                Arc(self.kit_cell, self.output, self.related, self.timing_type))


@dataclass(frozen=True)
class Corner:
    name:        str       # corner of the limits file
    kit_liberty: str
    kit_name:    str


@dataclass(frozen=True)
class Column:
    corner:      ngspice.Corner
    kit:         Corner
    liberty:     str       # pecan_hv Liberty file name


@dataclass(frozen=True)
class Figures:
    cell:        str
    area:        float     # um2
    capacitance: float     # fF, None without an input
    pin:         str
    delay:       float     # ps, None without an arc
    leakage:     float     # pW


@dataclass(frozen=True)
class Delay:
    rise:        float     # ps
    fall:        float     # ps

    @property
    def greater(self):
        return max(self.rise, self.fall)


PAIRS = (
    #    pecan_hv            kit               output  related  timing_type
    Pair("pecan_hv_inv_1",   "sg13g2_inv_1",   "Y",    "A",     "combinational"),
    Pair("pecan_hv_inv_2",   "sg13g2_inv_2",   "Y",    "A",     "combinational"),
    Pair("pecan_hv_inv_4",   "sg13g2_inv_4",   "Y",    "A",     "combinational"),
    Pair("pecan_hv_nand2_1", "sg13g2_nand2_1", "Y",    "A",     "combinational"),
    Pair("pecan_hv_nor2_1",  "sg13g2_nor2_1",  "Y",    "A",     "combinational"),
    Pair("pecan_hv_xor2_1",  "sg13g2_xor2_1",  "X",    "A",     "combinational"),
    Pair("pecan_hv_dffr_1",  "sg13g2_dfrbp_1", "Q",    "CLK",   "rising_edge"),
    Pair("pecan_hv_buf_1",   "sg13g2_buf_1",   "X",    "A",     "combinational"),
    Pair("pecan_hv_buf_2",   "sg13g2_buf_2",   "X",    "A",     "combinational"),
    Pair("pecan_hv_buf_4",   "sg13g2_buf_4",   "X",    "A",     "combinational"),
    Pair("pecan_hv_buf_8",   "sg13g2_buf_8",   "X",    "A",     "combinational"),
    Pair("pecan_hv_tiehi",   "sg13g2_tiehi",   "L_HI", None,    None),
    Pair("pecan_hv_tielo",   "sg13g2_tielo",   "L_LO", None,    None),
)

KIT_CORNERS = (
    #      corner  kit Liberty                           kit library
    Corner("tt",   "sg13g2_stdcell_typ_1p20V_25C.lib",   "typical library at 1.2 V and 25 C"),
    Corner("ss",   "sg13g2_stdcell_slow_1p08V_125C.lib", "slow library at 1.08 V and 125 C"),
    Corner("ff",   "sg13g2_stdcell_fast_1p32V_m40C.lib", "fast library at 1.32 V and -40 C"),
)

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIMITS      = "signoff/pecan.limits.toml"
WORK        = "build/datasheet"

# OpenSTA's point, in the units of the datasheet
TRANSITION_PS = 100
LOAD_FF       = 10
POINT         = {"input_net_transition":         TRANSITION_PS,
                 "total_output_net_capacitance": LOAD_FF}

PREFIX    = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
UNIT      = re.compile(r"(1|10|100)([fpnum]?)(s|W)")
LOAD_UNIT = {"ff": 1, "pf": 1000}
NUMBER    = re.compile(r"\d+(?:\.\d*)?")


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def unit(library, attribute, symbol):
    """Factor from the library's unit of time or power to ps or pW."""
    text = library.attributes.get(attribute)
    if text is None:
        raise DatasheetError(f"{library.source}: {library.describe()} has no {attribute}")
    match = UNIT.fullmatch(text)
    if not match or match.group(3) != symbol:
        raise DatasheetError(f"{library.source}: {attribute} is '{text}', not a unit "
                             f"that the datasheet knows")
    exponent = PREFIX[match.group(2)] + 12
    if exponent >= 0:
        return int(match.group(1)) * 10 ** exponent
    return int(match.group(1)) / 10 ** -exponent


def load_unit(library):
    """Factor from the library's unit of capacitance to fF."""
    found = library.complex.get("capacitive_load_unit")
    if not found:
        raise DatasheetError(f"{library.source}: {library.describe()} has no "
                             f"capacitive_load_unit")
    args = found[0] if len(found) == 1 and len(found[0]) == 2 else ["", ""]
    value, name = args[0], args[1].lower()
    if not NUMBER.fullmatch(value) or float(value) <= 0 or name not in LOAD_UNIT:
        text = "; ".join(", ".join(args) for args in found)
        raise DatasheetError(f"{library.source}: capacitive_load_unit is ({text}), not a "
                             f"unit that the datasheet knows")
    return float(value) * LOAD_UNIT[name]


# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.group = liberty_reader.read(path)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        except OSError as error:
            raise DatasheetError(f"{path}: Liberty file unreadable, {error.strerror}") from None
        if self.group.kind != "library":
            raise DatasheetError(f"{self.group.source}: begins with {self.group.kind}, "
                                 f"not library")
        self.time    = unit(self.group, "time_unit", "s")
        self.load    = load_unit(self.group)
        self.leakage = unit(self.group, "leakage_power_unit", "W")

    def figures(self, arc):
        """Area, input capacitance and leakage of the arc's cell, with no delay yet."""
        try:
            cell = self.group.one("cell", arc.cell)
            if arc.related is None:
                self.tie(cell, arc.output)
                capacitance, pin = None, None
            else:
                cell.one("pin", arc.output)
                cell.one("pin", arc.related)
                capacitance, pin = self.input_capacitance(cell)
            return Figures(cell        = arc.cell,
                           area        = cell.number("area"),
                           capacitance = capacitance,
                           pin         = pin,
                           delay       = None,
                           leakage     = cell.number("cell_leakage_power") * self.leakage)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None

    def inputs(self, cell):
        return [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]

    def tie(self, cell, output):
        """Refuses a tie cell with an input, an output that is not constant, or an arc."""
        where = f"{cell.source}:{cell.line}: {cell.name}"
        inputs = self.inputs(cell)
        if inputs:
            raise DatasheetError(f"{where} has input pin {inputs[0].name}, a tie cell has none")
        pin = cell.one("pin", output)
        function = pin.attribute("function")
        if function not in ("0", "1"):
            raise DatasheetError(f"{where} drives {output} with function '{function}', "
                                 f"not 0 or 1")
        if pin.find("timing"):
            raise DatasheetError(f"{where} has timing groups on {output}, a tie cell has none")

    def input_capacitance(self, cell):
        inputs = self.inputs(cell)
        if not inputs:
            raise DatasheetError(f"{cell.source}:{cell.line}: {cell.name} has no input pin")

        # Equal values keep the pin listed first.
        largest = max(inputs, key=lambda pin: pin.number("capacitance"))
        return largest.number("capacitance") * self.load, largest.name

    def delays(self, arcs, folder):
        """OpenSTA's delay of every arc, from one sta run over this Liberty file."""
        if not arcs:
            return {}
        text, output = run_sta(self, arcs, Path(folder))
        return Report(text, output, self).delays(arcs)


# ----------------------------------------------------------------------------
# OpenSTA run
# ----------------------------------------------------------------------------

MARKER      = "datasheet"
MODULE      = "datasheet_"
INSTANCE    = "dut"
IDENTIFIER  = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STA_DIGITS  = 9

# A guard against a hung sta, in seconds, far above the second that a run takes
STA_TIMEOUT = 300


def netlist(library, name):
    """A module holding one instance of the cell, with a port on every signal pin."""
    try:
        cell = library.group.one("cell", name)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    pins = []
    for pin in cell.find("pin"):
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise DatasheetError(f"{pin.source}:{pin.line}: pin {pin.name} of {name} has "
                                 f"direction '{direction}', and the datasheet's netlist "
                                 f"takes input and output pins alone")
        pins.append((direction, pin.name))
    for text in [name] + [pin for _, pin in pins]:
        if not IDENTIFIER.fullmatch(text):
            raise DatasheetError(f"{cell.source}:{cell.line}: {name}: '{text}' is not a "
                                 f"plain Verilog name")

    names = [pin for _, pin in pins]
    lines = [f"// {name} alone, for OpenSTA, written by pecan/datasheet.py",
             f"module {MODULE}{name} ({', '.join(names)});"]
    lines += [f"  {direction} {pin};" for direction, pin in pins]
    lines += [f"  {name} {INSTANCE} ({', '.join(f'.{pin}({pin})' for pin in names)});",
              "endmodule"]
    return "\n".join(lines) + "\n"


def script(library, arcs):
    """The sta script of one Liberty file, one marked section for each arc."""
    # link_design drops the Verilog modules that it has read, so each cell's
    # netlist is read just before it is linked.
    lines = [f"read_liberty {{{library.path.resolve()}}}",
             "set_cmd_units -time ns -capacitance pF",
             ""]
    for arc in arcs:
        pins = f"-from {INSTANCE}/{arc.related} -to {INSTANCE}/{arc.output}"
        lines += [f'puts "{MARKER} cell {arc.cell}"',
                  f"read_verilog {arc.cell}.v",
                  f"link_design {MODULE}{arc.cell}",
                  f"set_input_transition {TRANSITION_PS / 1000:g} [all_inputs]",
                  f"set_load {LOAD_FF / 1000:g} [all_outputs]",
                  f"foreach edge [get_timing_edges {pins}] {{",
                  f'  puts "{MARKER} group|[$edge role]|[$edge sense]|[$edge cond]"',
                  "}",
                  f"report_dcalc {pins} -max -digits {STA_DIGITS}",
                  f'puts "{MARKER} end {arc.cell}"',
                  ""]
    lines.append(f'puts "{MARKER} done"')
    return "\n".join(lines) + "\n"


def reached(text, arcs):
    """The part of the run that the text reached, for a message."""
    cells = re.findall(rf"^{MARKER} cell (\S+)$", text, re.MULTILINE)
    if cells:
        return f"in the run of {cells[-1]}"
    return f"while reading the Liberty, before the run of {arcs[0].cell}"


def run_sta(library, arcs, folder):
    """The report of one sta run over the arcs, and the file that holds it."""
    sta = shutil.which("sta")
    if sta is None:
        cells = ", ".join(arc.cell for arc in arcs)
        raise DatasheetError(f"{library.path}: sta is not on PATH, so OpenSTA cannot give "
                             f"the delays of {cells}")

    # Netlists and script
    folder.mkdir(parents=True, exist_ok=True)
    for arc in arcs:
        (folder / f"{arc.cell}.v").write_text(netlist(library, arc.cell))
    (folder / "sta.tcl").write_text(script(library, arcs))
    output = folder / "sta.out"

    # Run
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "sta.tcl"],
                                cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        text = expired.stdout or ""
        if isinstance(text, bytes):
            text = text.decode(errors="replace")
        output.write_text(text)
        raise DatasheetError(f"{library.path}: sta did not finish within {STA_TIMEOUT} s, "
                             f"{reached(text, arcs)}, see {output}") from None
    except OSError as error:
        raise DatasheetError(f"{library.path}: sta could not be started, "
                             f"{error.strerror}") from None
    output.write_text(result.stdout)

    # Exit status
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines()
                  if re.match(r"\s*Error\b", line)]
        detail = f" after '{errors[0]}'" if errors else ""
        cause = f"was killed by signal {-result.returncode}" if result.returncode < 0 \
            else f"exited with {result.returncode}"
        raise DatasheetError(f"{library.path}: sta {cause} {reached(result.stdout, arcs)}"
                             f"{detail}, see {output}")
    return result.stdout, output


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

FIGURE = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
LINES  = (
    ("library", re.compile(r"Library: (\S+)")),
    ("cell",    re.compile(r"Cell: (\S+)")),
    ("sense",   re.compile(r"Arc sense: (\S+)")),
    ("type",    re.compile(r"Arc type: (\S.*)")),
    ("arc",     re.compile(r"(\w+) ([\^v]) -> (\w+) ([\^v])")),
    ("pvt",     re.compile(rf"P = {FIGURE} V = {FIGURE} T = {FIGURE}")),
    ("axis",    re.compile(rf"(-------|\|)\s+(\w+) = ({FIGURE})")),
    ("columns", re.compile(rf"\|((?:\s+{FIGURE})+)")),
    ("rule",    re.compile(r"v\s+-+")),
    ("row",     re.compile(rf"({FIGURE}) \|(?:\s+{FIGURE})+")),
    ("value",   re.compile(rf"(Table value|PVT scale factor|Delay|Slew|Driver waveform slew)"
                           rf" = ({FIGURE})")),
    ("break",   re.compile(r"\.*")),
)
HEADER  = ("library", "cell", "sense", "type")
ROLES   = {"combinational": "combinational", "rising_edge": "Reg Clk to Q"}
FROM    = {"combinational": ("^", "v"), "rising_edge": ("^",)}

# OpenSTA holds Liberty values as 32-bit floats and prints them to STA_DIGITS
# places, so an index on the point reads up to about 1e-7 of it away.
POINT_SLACK = 1e-6
INDEX_SLACK = 2e-7


@dataclass
class Edge:
    role:    str
    sense:   str
    when:    str
    line:    int


@dataclass
class Table:
    axes:    list = field(default_factory=list)      # (variable, value), rows first
    columns: list = field(default_factory=list)      # index texts of the second axis
    rows:    list = field(default_factory=list)      # index texts of the first axis


@dataclass
class ReportArc:
    related:      str
    related_edge: str      # ^ or v
    output:       str
    edge:         str
    line:         int
    table:        Table = None
    delay:        float = None     # in the library's time unit


@dataclass
class Group:
    line:    int
    fields:  dict = field(default_factory=dict)
    arcs:    list = field(default_factory=list)


class Report:
    """The marked sections of one sta run, read line by line."""

    def __init__(self, text, source, library):
        self.lines   = text.splitlines()
        self.source  = source
        self.library = library
        self.number  = 0

    def next(self):
        """The next line, or None at the end of the report."""
        if self.number == len(self.lines):
            return None
        self.number += 1
        return self.lines[self.number - 1].rstrip()

    def next_text(self):
        """The next line that is not blank, or None at the end of the report."""
        line = self.next()
        while line == "":
            line = self.next()
        return line

    def fail(self, cell, message, number=None):
        number = self.number if number is None else number
        raise DatasheetError(f"{self.source}:{number}: {cell}: {message}")

    def delays(self, arcs):
        found = {arc.cell: self.section(arc) for arc in arcs}
        line = self.next_text()
        if line != f"{MARKER} done":
            shown = "the end of the report" if line is None else f"'{line}'"
            self.fail(arcs[-1].cell, f"{shown} where the report's last line was due")
        line = self.next_text()
        if line is not None:
            self.fail(arcs[-1].cell, f"unparsed line '{line}' after the report's last line")
        return found

    # ------------------------------------------------------------------------
    # Section of one cell
    # ------------------------------------------------------------------------

    def section(self, arc):
        line = self.next_text()
        if line is None:
            raise DatasheetError(f"{self.source}: {arc.cell}: report ends before the "
                                 f"section of {arc.cell}")
        if line != f"{MARKER} cell {arc.cell}":
            self.fail(arc.cell, f"unparsed line '{line}' where the section of {arc.cell} "
                                f"was due")

        edges, groups, current = [], [], None
        while True:
            line = self.next()
            if line is None:
                raise DatasheetError(f"{self.source}: {arc.cell}: report ends inside the "
                                     f"section of {arc.cell}")
            if line == f"{MARKER} end {arc.cell}":
                break
            if line.startswith(f"{MARKER} group|") and not groups:
                fields = line.split("|", 3)
                if len(fields) != 4:
                    self.fail(arc.cell, f"unparsed line '{line}'")
                edges.append(Edge(*fields[1:], self.number))
                continue
            kind, match = self.classify(arc, line)
            current = self.take(arc, groups, current, kind, match, line)

        return self.choose(arc, edges, groups)

    def classify(self, arc, line):
        for kind, pattern in LINES:
            match = pattern.fullmatch(line)
            if match:
                return kind, match
        self.fail(arc.cell, f"unparsed line '{line}'")

    def take(self, arc, groups, current, kind, match, line):
        """Adds one report_dcalc line to its timing group and returns the current arc."""
        group = groups[-1] if groups else None
        header = [] if group is None else \
            [name for name in HEADER if name not in group.fields]
        due = "a timing group" if group is None else header[0] if header else "an arc"

        # Header of a timing group
        if kind == "library":
            if header:
                self.fail(arc.cell, f"'{line}' where {due} was due")
            if match.group(1) != self.library.group.name:
                self.fail(arc.cell, f"report_dcalc reads library {match.group(1)}, not "
                                    f"{self.library.group.name}")
            groups.append(Group(self.number, {"library": match.group(1)}))
            return None
        if kind in HEADER or header:
            if kind != due:
                self.fail(arc.cell, f"'{line}' where {due} was due")
            group.fields[kind] = match.group(1)
            if kind == "cell" and match.group(1) != arc.cell:
                self.fail(arc.cell, f"report_dcalc reads cell {match.group(1)}, not "
                                    f"{arc.cell}")
            return None

        # Arcs and their tables
        if kind == "break":
            return current
        if kind == "arc":
            if group is None:
                self.fail(arc.cell, f"arc '{line}' outside a timing group")
            current = ReportArc(match.group(1), match.group(2), match.group(3),
                                match.group(4), self.number)
            group.arcs.append(current)
            return current
        if current is None:
            self.fail(arc.cell, f"'{line}' outside an arc")
        if current.delay is not None:
            if kind == "value" and match.group(1) == "Delay":
                self.fail(arc.cell, f"second delay of {self.name(current)}")
            return current
        if kind == "axis":
            if match.group(1) == "-------":
                current.table = Table()
            elif current.table is None or len(current.table.axes) != 1:
                self.fail(arc.cell, f"'{line}' where a table's first variable was due")
            current.table.axes.append((match.group(2), match.group(3)))
        elif kind in ("columns", "row", "rule"):
            if current.table is None or len(current.table.axes) != 2:
                self.fail(arc.cell, f"'{line}' before the table's two variables")
            if kind == "columns":
                current.table.columns = match.group(1).split()
            elif kind == "row":
                current.table.rows.append(match.group(1))
        elif kind == "value" and match.group(1) == "Delay":
            current.delay = float(match.group(2))
            self.point(arc, current)
        return current

    @staticmethod
    def name(found):
        return f"{found.related} {found.related_edge} -> {found.output} {found.edge}"

    def point(self, arc, found):
        """Refuses a delay read at another point, or from outside its table."""
        table = found.table
        if table is None or not table.columns or not table.rows:
            self.fail(arc.cell, f"delay of {self.name(found)} reported without its table")
        variables = [variable for variable, _ in table.axes]
        if sorted(variables) != sorted(POINT):
            self.fail(arc.cell, f"delay of {self.name(found)} comes from a table of "
                                f"{' and '.join(variables)}, not of {' and '.join(POINT)}")

        # The tables print in the Liberty's own units, like the delays.
        factors = {"input_net_transition":         self.library.time,
                   "total_output_net_capacitance": self.library.load}
        for (variable, value), index in zip(table.axes, (table.rows, table.columns)):
            wanted = POINT[variable] / factors[variable]
            if abs(float(value) - wanted) > POINT_SLACK * wanted:
                self.fail(arc.cell, f"OpenSTA reads the delay of {self.name(found)} at "
                                    f"{variable} = {value}, not {wanted:g}")
            low, high = min(index, key=float), max(index, key=float)
            if float(low) > wanted * (1 + INDEX_SLACK) or \
                    float(high) < wanted * (1 - INDEX_SLACK):
                self.fail(arc.cell, f"{variable} = {wanted:g} lies outside the table, "
                                    f"{low} to {high}, and OpenSTA would extrapolate the "
                                    f"delay of {self.name(found)}")

    # ------------------------------------------------------------------------
    # Timing group of the arc
    # ------------------------------------------------------------------------

    def choose(self, arc, edges, groups):
        """The timing group without when, as both listings of the section give it."""
        pins = f"from {arc.related} to {arc.output}"
        if len(groups) != len(edges):
            self.fail(arc.cell, f"report_dcalc lists {len(groups)} timing groups {pins} "
                                f"where get_timing_edges lists {len(edges)}")
        for group, edge in zip(groups, edges):
            header = [name for name in HEADER if name not in group.fields]
            if header:
                self.fail(arc.cell, f"timing group without {header[0]}", group.line)
            listed = (group.fields["type"], group.fields["sense"])
            if listed != (edge.role, edge.sense):
                self.fail(arc.cell, f"report_dcalc lists a {' '.join(listed)} timing group "
                                    f"where get_timing_edges lists {edge.role} "
                                    f"{edge.sense}", group.line)
            for found in group.arcs:
                if (found.related, found.output) != (arc.related, arc.output):
                    self.fail(arc.cell, f"report_dcalc lists {self.name(found)} {pins}",
                              found.line)
                if found.delay is None:
                    self.fail(arc.cell, f"OpenSTA reports no delay of {self.name(found)}",
                              found.line)

        chosen = [group for group, edge in zip(groups, edges)
                  if edge.when == ""
                  and group.fields["type"] == ROLES[arc.timing_type]
                  and all(item.related_edge in FROM[arc.timing_type] for item in group.arcs)]
        if len(chosen) != 1:
            count = str(len(chosen)) if chosen else "no"
            self.fail(arc.cell, f"OpenSTA reports {count} {arc.timing_type} timing groups "
                                f"{pins} without when, one expected")

        # report_dcalc prints delays in the Liberty's time unit, whatever set_cmd_units says.
        worst = {}
        for edge, word in (("^", "rising"), ("v", "falling")):
            found = [item.delay for item in chosen[0].arcs if item.edge == edge]
            if not found:
                self.fail(arc.cell, f"OpenSTA reports no {word} delay {pins} in the "
                                    f"timing group without when", chosen[0].line)
            worst[edge] = max(found) * self.library.time
        return Delay(rise=worst["^"], fall=worst["v"])


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def columns(limits):
    """Every corner of the limits file, in its order, with the kit's Liberty beside it."""
    try:
        found = ngspice.corners(limits)
    except ngspice.SimulationError as error:
        raise DatasheetError(str(error)) from None

    kit = {corner.name: corner for corner in KIT_CORNERS}
    paired = []
    for name, corner in found.items():
        if name not in kit:
            known = ", ".join(kit)
            raise DatasheetError(f"{limits}: corner {name} has no kit Liberty to stand "
                                 f"beside, the datasheet pairs only {known}")
        paired.append(Column(corner, kit[name], liberty.file_name(corner)))
    return paired


def shown(path, root):
    """A path as the document names it, relative to the project root if inside it."""
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


def counted(number):
    """The tables of the document, counted in words."""
    if number == 1:
        return "the table"
    words = {2: "two", 3: "three", 4: "four", 5: "five"}
    return f"the {words.get(number, number)} tables"


HEADINGS = ("Area (um2)", "Input capacitance (fF)", "Delay (ps)", "Leakage (pW)")
ABSENT   = "n/a"


def row(figures):
    capacitance = ABSENT if figures.capacitance is None else \
        f"{figures.capacitance:.2f} ({figures.pin})"
    delay = ABSENT if figures.delay is None else f"{figures.delay:.1f}"
    return [figures.cell,
            f"{figures.area:.2f}",
            capacitance,
            delay,
            f"{figures.leakage:.2f}"]


def table(rows):
    lines = [".. list-table::",
             "   :header-rows: 1",
             "   :widths: 16 8 11 7 8 16 8 11 7 8",
             ""]
    for cells in [["pecan_hv cell", *HEADINGS, "Kit cell", *HEADINGS]] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def chosen(cells):
    """The pairs of the named pecan_hv cells, in the order of PAIRS, or every pair."""
    if cells is None:
        return PAIRS
    known = [pair.cell for pair in PAIRS]
    for name in cells:
        if name not in known:
            raise DatasheetError(f"--cells names {name}, which is not a pecan_hv cell of "
                                 f"the datasheet")
        if cells.count(name) > 1:
            raise DatasheetError(f"--cells names {name} more than once")
    return tuple(pair for pair in PAIRS if pair.cell in cells)


def side(path, arcs, folder):
    """The figures of one Liberty file's cells, each with OpenSTA's delay of its arc."""
    library = Library(path)
    found = [library.figures(arc) for arc in arcs]
    delays = library.delays([arc for arc in arcs if arc.related is not None], folder)
    return [replace(figures, delay=delays[figures.cell].greater)
            if figures.cell in delays else figures for figures in found]


def document(root, pdk_root, lib=None, limits=None, work=None, cells=None):
    root = Path(root)
    lib = root / "lib" if lib is None else Path(lib)
    limits = root / LIMITS if limits is None else Path(limits)
    work = root / WORK if work is None else Path(work)
    if pdk_root is None:
        raise DatasheetError("no --pdk-root given and PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT_LIBERTY
    pairs = chosen(cells)
    found = columns(limits)
    pecan = {column.corner.name: shown(lib / column.liberty, root) for column in found}
    names = list(pecan.values()) \
        + [f"$PDK_ROOT/{KIT_LIBERTY}/{column.kit.kit_liberty}" for column in found]

    lines = [f".. Generated by pecan/datasheet.py from {', '.join(names[:-1])} and "
             f"{names[-1]}, do not edit.",
             "",
             "Each pecan_hv cell is set beside the kit's cell of the same function in "
             f"{counted(len(found))} below. The kit cells are thin-oxide 1.2 V cells, so the "
             "comparison is one of scale, not like for like. Area is the Liberty area, and "
             "input capacitance is the largest capacitance of the cell's input pins, with "
             "that pin named in brackets. Delay is the greater of the rise and fall delay "
             "that OpenSTA's delay calculation takes from the Liberty tables for one "
             f"instance of the cell, at an input transition of {TRANSITION_PS / 1000:g} ns "
             f"and a load of {LOAD_FF:g} fF, from A to the output of a gate and from the "
             "rising edge of CLK to Q of a flip-flop. Where OpenSTA's report_dcalc lists "
             "several timing groups for that arc, the table takes the one without a when "
             "condition. A tie cell has no input and no timing arc, so its input "
             f"capacitance and delay read {ABSENT} in the kit's column as in the pecan_hv "
             "one. Leakage is cell_leakage_power.",
             ""]

    for column in found:
        corner = column.corner

        # Figures of the corner
        try:
            ours = side(lib / column.liberty, [pair.arcs[0] for pair in pairs],
                        work / corner.name / "pecan_hv")
            kits = side(kit / column.kit.kit_liberty, [pair.arcs[1] for pair in pairs],
                        work / corner.name / "kit")
        except DatasheetError as error:
            raise DatasheetError(f"corner {corner.name}: {error}") from None
        rows = [row(figures) + row(kit_figures) for figures, kit_figures in zip(ours, kits)]

        # Table of the corner
        lines += [f"The table below sets the pecan_hv cells of the {corner.name} corner at "
                  f"{corner.vdd:.1f} V and {corner.temp:g} C beside the cells of the kit's "
                  f"{column.kit.kit_name}.",
                  ""]
        lines += table(rows)
        lines += ["",
                  f"The pecan_hv figures come from {pecan[corner.name]}, written by "
                  f"``make lib`` (python -m pecan.characterise), the kit figures from "
                  f"$PDK_ROOT/{KIT_LIBERTY}/{column.kit.kit_liberty}, and this table from "
                  f"``make datasheet`` (python -m pecan.datasheet).",
                  ""]
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--lib", type=Path, help="folder of the pecan_hv Liberty files "
                                                 "(default: ROOT/lib)")
    parser.add_argument("--limits", type=Path, help=f"limits file naming the corners "
                                                    f"(default: ROOT/{LIMITS})")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--work", type=Path, help=f"folder of the OpenSTA runs "
                                                  f"(default: ROOT/{WORK})")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="pecan_hv cells of the tables (default: every pair)")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    # A failed run removes the last table, so that no stale figures stay behind.
    try:
        text = document(args.root, args.pdk_root, args.lib, args.limits, args.work,
                        args.cells)
    except DatasheetError as error:
        args.out.unlink(missing_ok=True)
        print(f"pecan.datasheet: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

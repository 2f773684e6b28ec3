# ============================================================================
# datasheet.py        pecan_hv cells beside the kit's cells
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pecan import liberty, liberty_reader, ngspice
from pecan.liberty_reader import LibertyError


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    cell:        str
    kit_cell:    str
    output:      str
    related:     str       # None for a tie cell
    timing_type: str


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


PAIRS = (
    #    pecan_hv            kit               output  related  timing_type
    Pair("pecan_hv_inv_1",   "sg13g2_inv_1",   "Y",    "A",     "combinational"),
    Pair("pecan_hv_nand2_1", "sg13g2_nand2_1", "Y",    "A",     "combinational"),
    Pair("pecan_hv_xor2_1",  "sg13g2_xor2_1",  "X",    "A",     "combinational"),
    Pair("pecan_hv_dffr_1",  "sg13g2_dfrbp_1", "Q",    "CLK",   "rising_edge"),
    Pair("pecan_hv_buf_1",   "sg13g2_buf_1",   "X",    "A",     "combinational"),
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

# Delays are read at one table point, given here in the units of the datasheet
# so that the conversion to a library in ns and pF lands exactly on its grid.
TRANSITION_PS   = 100
LOAD_FF         = 6
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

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
# Figures
# ----------------------------------------------------------------------------

class Library:
    def __init__(self, path):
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

    def figures(self, name, output, related, timing_type):
        try:
            cell = self.group.one("cell", name)
            if related is None:
                self.tie(cell, output)
                capacitance, pin, delay = None, None, None
            else:
                capacitance, pin = self.input_capacitance(cell)
                delay = self.delay(cell, self.arc(cell, output, related, timing_type))
            return Figures(cell        = name,
                           area        = cell.number("area"),
                           capacitance = capacitance,
                           pin         = pin,
                           delay       = delay,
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

    def arc(self, cell, output, related, timing_type):
        pin = cell.one("pin", output)
        found = [group for group in pin.find("timing")
                 if related in group.attributes.get("related_pin", "").split()
                 and group.attributes.get("timing_type", "combinational") == timing_type
                 and "when" not in group.attributes]
        if len(found) != 1:
            count = str(len(found)) if found else "no"
            raise DatasheetError(f"{pin.source}:{pin.line}: {cell.name} has {count} "
                                 f"{timing_type} timing groups from {related} to {output} "
                                 f"without when, one expected")
        return found[0]

    def delay(self, cell, arc):
        return max(self.point(cell, arc.one("cell_rise")),
                   self.point(cell, arc.one("cell_fall")))

    def point(self, cell, table):
        """A delay table at the datasheet's transition and load, in ps."""
        where = f"{table.source}:{table.line}: {cell.name} {table.kind}"
        template = liberty_reader.template(table)
        variables = liberty_reader.variables(template)
        if variables != DELAY_VARIABLES:
            raise DatasheetError(f"{where} has variables {variables}, {DELAY_VARIABLES} "
                                 f"expected")
        index_1, index_2, values = liberty_reader.table(table)
        if index_2 is None:
            raise DatasheetError(f"{where} is not a two-dimensional table")
        try:
            value = liberty_reader.lookup(index_1, index_2, values,
                                          TRANSITION_PS / self.time, LOAD_FF / self.load)
        except LibertyError as error:
            raise DatasheetError(f"{where}: {error}") from None
        return value * self.time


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


def document(root, pdk_root, lib=None, limits=None):
    root = Path(root)
    lib = root / "lib" if lib is None else Path(lib)
    limits = root / LIMITS if limits is None else Path(limits)
    if pdk_root is None:
        raise DatasheetError("no --pdk-root given and PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT_LIBERTY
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
             "that pin named in brackets. Delay is the greater of cell_rise and cell_fall "
             f"at an input transition of {TRANSITION_PS / 1000:g} ns and a load of "
             f"{LOAD_FF / 1000:g} pF, from A to the output of a gate and from the rising "
             "edge of CLK to Q of a flip-flop, in the timing group that has no when "
             "condition. A tie cell has no input and no timing arc, so its input "
             f"capacitance and delay read {ABSENT} in the kit's column as in the pecan_hv "
             "one. Leakage is cell_leakage_power.",
             ""]

    for column in found:
        corner = column.corner

        # Figures of the corner
        try:
            library = Library(lib / column.liberty)
            kit_library = Library(kit / column.kit.kit_liberty)
            rows = []
            for pair in PAIRS:
                arc = (pair.output, pair.related, pair.timing_type)
                rows.append(row(library.figures(pair.cell, *arc))
                            + row(kit_library.figures(pair.kit_cell, *arc)))
        except DatasheetError as error:
            raise DatasheetError(f"corner {corner.name}: {error}") from None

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
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    # A failed run removes the last table, so that no stale figures stay behind.
    try:
        text = document(args.root, args.pdk_root, args.lib, args.limits)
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

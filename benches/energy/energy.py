# ============================================================================
# energy.py        Liberty internal energy against ngspice at tt
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# Run as a script, so the package is found from the repository root
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pecan import characterise, liberty_reader, ngspice      # noqa: E402


class EnergyError(Exception):
    pass


CORNER        = "tt"
SLEW          = 0.1          # ns from 20 % to 80 %, a point of the slew index
LOAD          = 0.010        # pF on the output
SHARE         = 0.05         # of the Liberty figure
FLOOR         = 2e-15        # J, least bound
SETTLED       = 0.2e-15      # J, largest energy in a window's last nanosecond
LEVEL_SHARE   = 0.02         # of the supply, output at a window's ends
HELD_SHARE    = 0.1          # of the supply, highest level of a still output
INDEX_MATCH   = 1e-9         # ns, slew against an index point
FJ, PJ, PF    = 1e-15, 1e-12, 1e-12
BENCHES       = ROOT / "benches" / "energy"
LIBERTY       = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
EXTRACTED     = ROOT / "build" / "extracted"
WORK          = ROOT / "build" / "energy"
OUTPUT        = "ngspice.out"
TAIL          = 12           # lines of output quoted on a failure

# Units and thresholds that the decks' ramps and the conversion to J assume
UNITS = {
    "time_unit":                     "1ns",
    "voltage_unit":                  "1V",
}
THRESHOLDS = {
    "slew_lower_threshold_pct_rise": characterise.SLEW_LOW * 100,
    "slew_lower_threshold_pct_fall": characterise.SLEW_LOW * 100,
    "slew_upper_threshold_pct_rise": characterise.SLEW_HIGH * 100,
    "slew_upper_threshold_pct_fall": characterise.SLEW_HIGH * 100,
}
VARIABLES = ("input_transition_time", "total_output_net_capacitance")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    cell:    str
    name:    str               # suffix of the deck's measures
    label:   str               # as printed
    pin:     str               # pin holding the internal_power group
    related: str               # related_pin of the group, or None
    when:    str               # when of the group, or None
    table:   str               # rise_power or fall_power
    charged: bool              # load's CV2 added to the Liberty figure
    output:  tuple             # output level at the window's start and end, in supplies
    still:   bool              # output stays low through the window


EDGES = (
    Edge("pecan_hv_inv_1", "y_rise", "inv_1 A fall, Y rise",
         "Y", "A", None, "rise_power", True, (0, 1), False),
    Edge("pecan_hv_inv_1", "y_fall", "inv_1 A rise, Y fall",
         "Y", "A", None, "fall_power", False, (1, 0), False),
    Edge("pecan_hv_dffr_1", "reset_fall", "dffr_1 RESET_B fall, Q fall",
         "Q", "RESET_B", "!CLK&!D", "fall_power", False, (1, 0), False),
    Edge("pecan_hv_dffr_1", "reset_rise", "dffr_1 RESET_B rise, Q still",
         "RESET_B", None, "!CLK&!D&!Q", "rise_power", False, (0, 0), True),
    Edge("pecan_hv_dffr_1", "reset_fall_low", "dffr_1 RESET_B fall, Q still",
         "RESET_B", None, "!CLK&!D&!Q", "fall_power", False, (0, 0), True),
)

# Subcircuit ports in the order of each deck's instance line
PORTS = {
    "pecan_hv_inv_1":  ("A", "Y", "VDD", "VSS"),
    "pecan_hv_dffr_1": ("CLK", "D", "RESET_B", "Q", "VDD", "VSS"),
}
OUTPUTS = {"pecan_hv_inv_1": "Y", "pecan_hv_dffr_1": "Q"}


def cells():
    return list(dict.fromkeys(edge.cell for edge in EDGES))


def measure_names(cell_name):
    names = ["lead"]
    for edge in EDGES:
        if edge.cell == cell_name:
            names += [f"{kind}_{edge.name}" for kind in ("q", "tail", "start", "end", "top")]
    return names


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def assemble(text, corner, netlist, pdk_root):
    """The deck with the corner's model lines and the cell after its header."""
    lines = text.splitlines()
    header = 0
    while header < len(lines) and lines[header].startswith("*"):
        header += 1
    if header == 0:
        raise EnergyError("the deck has no header")
    head = corner.model_lines(pdk_root) + [f".include {Path(netlist).resolve()}"]
    return "\n".join(lines[:header] + [""] + head + lines[header:]) + "\n"


def check_ports(netlist, cell_name):
    if not Path(netlist).is_file():
        raise EnergyError(f"extracted netlist {netlist} missing")
    try:
        ports = characterise.subcircuit_ports(netlist, cell_name)
    except characterise.CharacterisationError as error:
        raise EnergyError(str(error)) from None
    if tuple(ports) != PORTS[cell_name]:
        raise EnergyError(f"{netlist}: {cell_name} has ports {' '.join(ports)}, the deck "
                          f"expects {' '.join(PORTS[cell_name])}")


def run_deck(cell_name, corner, extracted, folder, pdk_root, command="ngspice"):
    """Measured values of one cell's deck, in one ngspice process."""
    if not pdk_root:
        raise EnergyError("PDK_ROOT is not set")
    netlist = Path(extracted) / f"{cell_name}.spice"
    check_ports(netlist, cell_name)
    deck = BENCHES / f"{cell_name}.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise EnergyError(f"deck {deck}: {error.strerror}") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text(ngspice.spiceinit(pdk_root))
    except ngspice.SimulationError as error:
        raise EnergyError(str(error)) from None
    (folder / "deck.sp").write_text(assemble(text, corner, netlist, pdk_root))

    try:
        done = subprocess.run([command, "-b", "deck.sp"], cwd=folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        raise EnergyError(f"cannot start {command}: {error}") from None
    (folder / OUTPUT).write_text(done.stdout)
    lines = done.stdout.splitlines()
    source = f"{cell_name} at {corner.name}"
    if done.returncode != 0:
        tail = "\n".join("    " + line for line in lines[-TAIL:])
        raise EnergyError(f"{source}: ngspice exit status {done.returncode}, "
                          f"output in {folder / OUTPUT}\n{tail}")
    return parse_output(lines, measure_names(cell_name), source)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

SECTION  = re.compile(r"^\s*Measurements for Transient Analysis\s*$")
SECTION_END = re.compile(r"^\s*Total analysis time\b")
MEASURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
VALUE    = re.compile(r"^(\S+)((?:\s+(?:from|to|at)=\s*\S+)*)$")
FAILED   = re.compile(r"^\s*Error: measure\s+(\S+)|^\s*\.?meas\S*\s+\S+\s+(\S+).*failed!", re.I)
TROUBLE  = re.compile(r"^\s*error\b|\berror:|timestep too small|singular matrix"
                      r"|aborted|fatal|could not find|unknown (subckt|model|parameter)"
                      r"|no such (vector|variable|function)", re.I)


def parse_output(lines, names, source):
    """Measured values by name; a failed, garbled, repeated or missing one fails."""
    values = {}
    inside, seen = False, False
    for line in lines:
        failed = FAILED.match(line)
        if failed:
            name = failed.group(1) or failed.group(2)
            raise EnergyError(f"{source}: measure {name} failed, '{line.strip()}'")
        if TROUBLE.search(line):
            raise EnergyError(f"{source}: ngspice says '{line.strip()}'")
        if SECTION.match(line):
            inside, seen = True, True
            continue
        if SECTION_END.match(line):
            inside = False
        if not inside or not line.strip():
            continue

        # Measurement section
        found = MEASURE.match(line)
        if not found or found.group(1) not in names:
            raise EnergyError(f"{source}: unexpected measurement line '{line.strip()}'")
        name, rest = found.groups()
        if name in values:
            raise EnergyError(f"{source}: measurement {name} given twice")
        value = VALUE.match(rest)
        if not value or not ngspice.NUMBER.match(value.group(1)):
            raise EnergyError(f"{source}: garbled measurement line '{line.strip()}'")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise EnergyError(f"{source}: {name} is {value.group(1)}")
        values[name] = number
    if not seen:
        raise EnergyError(f"{source}: no measurement section in the output")
    missing = [name for name in names if name not in values]
    if missing:
        raise EnergyError(f"{source}: no measurement {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# A window counts as settled when its last nanosecond carries less than a
# tenth of the 2 fJ floor. The register's supply current decays over tens of
# nanoseconds from some tens of nA, so even a 5 ns window ends on a small
# tail.
def check_windows(values, cell_name, vdd):
    """Quiet lead and window tails, and the output where each edge leaves it."""
    output = OUTPUTS[cell_name]
    lead = -vdd * values["lead"]
    if abs(lead) > SETTLED:
        raise EnergyError(f"{cell_name}: {lead / FJ:.3f} fJ in the nanosecond before the "
                          f"first window, more than {SETTLED / FJ:g} fJ")
    for edge in EDGES:
        if edge.cell != cell_name:
            continue
        tail = -vdd * values[f"tail_{edge.name}"]
        if abs(tail) > SETTLED:
            raise EnergyError(f"{edge.label}: window not settled, {tail / FJ:.3f} fJ in its "
                              f"last nanosecond, more than {SETTLED / FJ:g} fJ")
        for end, level in zip(("start", "end"), edge.output):
            found = values[f"{end}_{edge.name}"]
            if abs(found - level * vdd) > LEVEL_SHARE * vdd:
                raise EnergyError(f"{edge.label}: {output} is {found:.4g} V at the window's "
                                  f"{end}, not {level * vdd:g} V")
        top = values[f"top_{edge.name}"]
        if edge.still and top > HELD_SHARE * vdd:
            raise EnergyError(f"{edge.label}: {output} reaches {top:.4g} V, more than "
                              f"{HELD_SHARE:.0%} of the supply")


# The figure is the raw supply energy of the window. The characteriser also
# takes off leakage, read as the supply current at the window's end, and the
# settling check holds that current to a small share of the bound.
def simulate(corner, extracted, folder, pdk_root, command="ngspice"):
    """Supply energy of each edge's window, in J."""
    energies = {}
    for cell_name in cells():
        values = run_deck(cell_name, corner, extracted, Path(folder) / cell_name,
                          pdk_root, command)
        check_windows(values, cell_name, corner.vdd)
        for edge in EDGES:
            if edge.cell == cell_name:
                energies[edge.name] = -corner.vdd * values[f"q_{edge.name}"]
    return energies


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def open_library(path, corner):
    """The Liberty, with the units, thresholds and corner that the decks assume."""
    try:
        library = liberty_reader.read(path)
        for name, value in UNITS.items():
            if library.attribute(name) != value:
                raise EnergyError(f"{path}: {name} is {library.attribute(name)}, not {value}")
        if library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise EnergyError(f"{path}: capacitive_load_unit is not 1 pf")
        for name, value in THRESHOLDS.items():
            if abs(library.number(name) - value) > 1e-9:
                raise EnergyError(f"{path}: {name} is {library.attribute(name)}, the decks "
                                  f"assume {value:g}")
        if library.number("nom_voltage") != corner.vdd \
                or library.number("nom_temperature") != corner.temp:
            raise EnergyError(f"{path}: not at {corner.vdd:g} V and {corner.temp:g} C")
    except liberty_reader.LibertyError as error:
        raise EnergyError(str(error)) from None
    return library


def describe(edge):
    related = f"related_pin {edge.related}" if edge.related else "no related_pin"
    when = f"when {edge.when}" if edge.when else "no when"
    return f"internal_power of {edge.cell} pin {edge.pin} with {related} and {when}"


def power_group(library, edge):
    try:
        pin = library.one("cell", edge.cell).one("pin", edge.pin)
    except liberty_reader.LibertyError as error:
        raise EnergyError(str(error)) from None
    found = [group for group in pin.find("internal_power")
             if group.attributes.get("related_pin") == edge.related
             and group.attributes.get("when") == edge.when]
    if len(found) != 1:
        count = "no" if not found else f"{len(found)} of"
        raise EnergyError(f"{pin.source}: {count} {describe(edge)}, one expected")
    return found[0]


def liberty_energy(library, edge, vdd):
    """The Liberty's figure for an edge at the deck's slew and load, in J."""
    group = power_group(library, edge)
    tables = group.find(edge.table)
    if len(tables) != 1:
        count = "no" if not tables else f"{len(tables)}"
        raise EnergyError(f"{group.source}:{group.line}: {describe(edge)} has {count} "
                          f"{edge.table}")
    table = tables[0]
    try:
        variables = liberty_reader.variables(liberty_reader.template(table, library))
        index_1, index_2, values = liberty_reader.table(table, library)
        if index_1 is None or variables[0] != VARIABLES[0]:
            raise EnergyError(f"{table.source}:{table.line}: {edge.table} of {describe(edge)} "
                              f"is not indexed by {VARIABLES[0]}")
        if not any(abs(point - SLEW) <= INDEX_MATCH for point in index_1):
            raise EnergyError(f"{table.source}:{table.line}: {SLEW:g} ns is not a point of "
                              f"the slew index of {edge.table}")
        if index_2 is None:
            figure = liberty_reader.lookup(index_1, None, values, SLEW)
        elif variables[1] != VARIABLES[1]:
            raise EnergyError(f"{table.source}:{table.line}: index_2 of {edge.table} is "
                              f"{variables[1]}, not {VARIABLES[1]}")
        else:
            # Linear in load between the two neighbouring points
            figure = liberty_reader.lookup(index_1, index_2, values, SLEW, LOAD)
    except liberty_reader.LibertyError as error:
        raise EnergyError(str(error)) from None
    energy = figure * PJ
    if edge.charged:
        energy += LOAD * PF * vdd ** 2
    return energy


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    edge:     Edge
    measured: float            # J
    liberty:  float = None     # J
    ratio:    float = None
    bound:    float = None     # J
    within:   bool = False
    fault:    str = None


def compare(measured, liberty):
    """Ratio, bound and whether the two lie within the bound of each other."""
    for name, value in (("measured", measured), ("Liberty", liberty)):
        if not math.isfinite(value):
            raise EnergyError(f"{name} energy is {value}")
    bound = max(SHARE * abs(liberty), FLOOR)
    ratio = measured / liberty if liberty else None
    return ratio, bound, abs(measured - liberty) <= bound


def judge(measured, library, vdd, edges=EDGES):
    verdicts = []
    for edge in edges:
        verdict = Verdict(edge, measured[edge.name])
        try:
            verdict.liberty = liberty_energy(library, edge, vdd)
            verdict.ratio, verdict.bound, verdict.within = compare(verdict.measured,
                                                                   verdict.liberty)
        except EnergyError as error:
            verdict.fault = str(error)
        verdicts.append(verdict)
    return verdicts


def line(verdict):
    width = max(len(edge.label) for edge in EDGES)
    text = f"energy: {verdict.edge.label:<{width}}  measured {verdict.measured / FJ:8.2f} fJ"
    if verdict.liberty is None:
        return f"{text}  Liberty        - fJ  ratio      -  FAIL {verdict.fault}"
    ratio = f"{verdict.ratio:6.3f}" if verdict.ratio is not None else "     -"
    text += f"  Liberty {verdict.liberty / FJ:8.2f} fJ  ratio {ratio}"
    if verdict.within:
        return f"{text}  PASS"
    return f"{text}  FAIL beyond {verdict.bound / FJ:.2f} fJ"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/energy/energy.py")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=WORK)
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "pecan.limits.toml")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    begun = time.perf_counter()
    try:
        try:
            corner = ngspice.corners(args.limits)[CORNER]
        except KeyError:
            raise EnergyError(f"{args.limits}: no corner {CORNER}") from None
        except ngspice.SimulationError as error:
            raise EnergyError(str(error)) from None
        library = open_library(args.liberty, corner)
        measured = simulate(corner, args.extracted, args.out, args.pdk_root)
        verdicts = judge(measured, library, corner.vdd)
    except EnergyError as error:
        print(f"energy: FAIL {error}")
        return 1

    print(f"energy: {corner.name} at {corner.vdd:g} V and {corner.temp:g} C, "
          f"{SLEW:g} ns slew, {LOAD * 1e3:g} fF, {args.liberty}")
    for verdict in verdicts:
        print(line(verdict))
    misses = [verdict for verdict in verdicts if not verdict.within]
    seconds = time.perf_counter() - begun
    if misses:
        print(f"energy: FAIL {len(misses)} of {len(verdicts)} edges, in {seconds:.0f} s")
        return 1
    print(f"energy: PASS {len(verdicts)} edges within {SHARE * 100:g} % or "
          f"{FLOOR / FJ:g} fJ, in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

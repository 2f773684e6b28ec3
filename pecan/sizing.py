# ============================================================================
# sizing.py        pre-layout sizing decks, run and read
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pecan import cell


class SizingError(Exception):
    pass


KIT            = "ihp-sg13g2"
KIT_SPICEINIT  = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
MARKER         = "@@"
END            = "@@ end"
DECLARATION    = "*@"
STAGES         = ("output", "input", "pull-up")
FIGURES        = ("wp", "wn", "rise_4", "fall_4", "mean_4",
                  "rise_16", "fall_16", "mean_16", "cin")
FINGERS        = ("fp", "fn")
MEAN_TOLERANCE = 1e-4          # relative, ngspice prints six digits
WIDTH_GRID     = 0.005         # um
NEAR_BEST      = 0.03          # relative, a smaller stage this close to the best is taken

TROUBLE = re.compile(r"error|timestep too small|singular|aborted|fatal|failed", re.I)
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WHOLE   = re.compile(r"^\d+$")
PIN     = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Candidate:
    wp:      float        # PMOS of the stage, um over all fingers of one device
    wn:      float        # NMOS of the stage, um over all fingers of one device
    rise_4:  float        # ps
    fall_4:  float
    mean_4:  float
    rise_16: float
    fall_16: float
    mean_16: float
    cin:     float        # fF
    fp:      int = 1      # fingers of each PMOS
    fn:      int = 1      # fingers of each NMOS
    input:   str = ""     # switching pin, empty for a cell of one input

    def widths(self):
        return (self.wp, self.wn)

    def key(self):
        return (self.input, self.wp, self.wn, self.fp, self.fn)

    def size(self):
        return self.wp + self.wn

    def label(self):
        fingers = f", {self.fp}/{self.fn} fingers" if (self.fp, self.fn) != (1, 1) else ""
        return f"{self.wp:.2f}/{self.wn:.2f} um{fingers}"


@dataclass(frozen=True)
class Stage:
    name: str
    pmos: tuple           # (um over all fingers, fingers) of each PMOS, or None
    nmos: tuple           # the same for each NMOS, or None

    def label(self):
        parts = [f"{kind} {sized(*devices)}"
                 for kind, devices in (("PMOS", self.pmos), ("NMOS", self.nmos))
                 if devices is not None]
        return f"{self.name} stage of {' and '.join(parts)}"


def sized(width, fingers):
    return f"{width:.2f} um in {fingers} finger{'s' if fingers > 1 else ''}"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(deck, folder, pdk_root, command="ngspice"):
    """Batch run of a deck with the kit's .spiceinit; returns its output."""
    deck, folder = Path(deck), Path(folder)
    if not deck.exists():
        raise SizingError(f"{deck}: sizing deck missing")
    spiceinit = Path(pdk_root) / KIT_SPICEINIT
    if not spiceinit.exists():
        raise SizingError(f"kit {spiceinit} missing")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")

    # The kit's .spiceinit builds its model and OSDI paths from these two
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root))
    try:
        result = subprocess.run([command, "-b", str(deck.resolve())], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"cannot start {command}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "sizing.out").write_text(output)
    if result.returncode != 0:
        raise SizingError(f"{deck}: ngspice ended with code {result.returncode}")
    return output


# ----------------------------------------------------------------------------
# Stage declaration
# ----------------------------------------------------------------------------

def declared(text, source="<deck>"):
    """The stage named by the deck's '*@ stage NAME' line."""
    found = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(DECLARATION):
            continue
        where = f"{source}:{number}"
        fields = line.split()
        if fields[0] != DECLARATION or len(fields) != 3 or fields[1] != "stage":
            raise SizingError(f"{where}: garbled declaration '{line.strip()}'")
        if fields[2] not in STAGES:
            raise SizingError(f"{where}: stage '{fields[2]}' is none of {', '.join(STAGES)}")
        if found is not None:
            raise SizingError(f"{where}: second stage declaration")
        found = fields[2]
    if found is None:
        raise SizingError(f"{source}: declares no stage, '{DECLARATION} stage NAME'")
    return found


def read_declaration(deck):
    deck = Path(deck)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise SizingError(f"{deck}: sizing deck missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{deck}: unreadable, {error}") from None
    return declared(text, source=str(deck))


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def marked(text, source, what, error=SizingError):
    """Marker lines of a deck's output with their places, up to its end line."""
    lines = []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        if line.strip() == END:
            if ended:
                raise error(f"{where}: second end line")
            ended = True
            continue
        if line.startswith(f"{MARKER} "):
            if ended:
                raise error(f"{where}: {what} after the end line")
            lines.append((line, where))
            continue
        if TROUBLE.search(line):
            raise error(f"{where}: ngspice says '{line.strip()}'")

    if not ended:
        raise error(f"{source}: output stops before '{END}'")
    return lines


def parse(text, source="<sizing>"):
    candidates = [candidate(line, where) for line, where in marked(text, source, "candidate")]
    if not candidates:
        raise SizingError(f"{source}: no candidate")
    seen = set()
    for found in candidates:
        if found.key() in seen:
            raise SizingError(f"{source}: candidate {describe(found)} twice")
        seen.add(found.key())

    # Every switching input sees the same stages
    pins = inputs(candidates)
    if "" in pins and len(pins) > 1:
        raise SizingError(f"{source}: some candidates name their input and some do not")
    stages = {pin: {found.key()[1:] for found in candidates if found.input == pin}
              for pin in pins}
    for pin in pins[1:]:
        if stages[pin] != stages[pins[0]]:
            raise SizingError(f"{source}: inputs {pins[0]} and {pin} have different "
                              "candidates")
    return candidates


def fields(line, where, names, error=SizingError):
    """The name=value texts of a marker line, each name known and given once."""
    texts = {}
    for field in line.split()[1:]:
        name, equals, value = field.partition("=")
        if not equals or name not in names:
            raise error(f"{where}: garbled field '{field}'")
        if name in texts:
            raise error(f"{where}: {name} given twice")
        texts[name] = value
    return texts


def positive(name, value, where, error=SizingError):
    """A finite figure above zero."""
    if not NUMBER.match(value):
        raise error(f"{where}: {name} is '{value}', not a number")
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise error(f"{where}: {name} is {value}")
    return number


def candidate(line, where):
    values = {name: number_of(name, value, where)
              for name, value in fields(line, where, FIGURES + FINGERS + ("input",)).items()}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SizingError(f"{where}: no {', '.join(missing)}")

    # Means are printed by the deck and must agree with their edges
    for load in ("4", "16"):
        mean = (values[f"rise_{load}"] + values[f"fall_{load}"]) / 2
        if abs(values[f"mean_{load}"] - mean) > MEAN_TOLERANCE * mean:
            raise SizingError(f"{where}: mean_{load} {values[f'mean_{load}']:g} is not the "
                              f"mean of its edges, {mean:g}")
    return Candidate(**values)


def number_of(name, value, where):
    if name == "input":
        if not PIN.match(value):
            raise SizingError(f"{where}: input is '{value}', not a pin name")
        return value
    if name in FINGERS:
        if not WHOLE.match(value) or int(value) < 1:
            raise SizingError(f"{where}: {name} is '{value}', not a finger count")
        return int(value)
    return positive(name, value, where)


def describe(found):
    pin = f"input {found.input}, " if found.input else ""
    return f"{pin}{found.label()}"


def inputs(candidates):
    """Switching pins in the deck's order, or [''] for a cell of one input."""
    pins = []
    for found in candidates:
        if found.input not in pins:
            pins.append(found.input)
    return pins


# ----------------------------------------------------------------------------
# Cell under sizing
# ----------------------------------------------------------------------------

def stage(source, name):
    """Width and fingers of each device kind in the named stage of the cell."""
    if name not in STAGES:
        raise SizingError(f"stage '{name}' is none of {', '.join(STAGES)}")
    if name == "input":
        pins = {port.name for port in source.ports if port.direction == "input"}
        devices = [device for device in source.devices if device.gate in pins]
        needed = ("pmos", "nmos")
    else:
        devices = output_gate(source)
        needed = ("pmos", "nmos")
        if name == "pull-up":
            devices = [device for device in devices if device.kind == "pmos"]
            needed = ("pmos",)

    sizes = {}
    for kind in ("pmos", "nmos"):
        found = sorted({(device.width, device.fingers)
                        for device in devices if device.kind == kind})
        if len(found) > 1:
            listed = " and ".join(sized(*pair) for pair in found)
            raise SizingError(f"{source.path}: {name} stage has {kind.upper()} of {listed}")
        if not found and kind in needed:
            raise SizingError(f"{source.path}: {name} stage has no {kind.upper()}")
        sizes[kind] = found[0] if found else None
    return Stage(name, sizes["pmos"], sizes["nmos"])


def output_gate(source):
    """Devices joined to an output through diffusion, not through a rail or pin."""
    outputs = {port.name for port in source.ports if port.direction == "output"}
    ports = {port.name for port in source.ports} - outputs
    reached, nets, grown = [], set(outputs), True
    while grown:
        grown = False
        for device in source.devices:
            if device in reached or not device.diffusion() & nets:
                continue
            reached.append(device)
            nets |= device.diffusion() - ports
            grown = True
    return reached


def matches(found, size):
    def near(a, b):
        return abs(a - b) < WIDTH_GRID / 2
    pmos_ok = size.pmos is None or (near(found.wp, size.pmos[0]) and found.fp == size.pmos[1])
    nmos_ok = size.nmos is None or (near(found.wn, size.nmos[0]) and found.fn == size.nmos[1])
    return pmos_ok and nmos_ok


def chosen(candidates, size, pin=""):
    """The candidate that the cell's stage is, with the given input switching."""
    for found in candidates:
        if found.input == pin and matches(found, size):
            return found
    switching = f" with input {pin} switching" if pin else ""
    raise SizingError(f"{size.label()} is no candidate of the deck{switching}")


def pick(candidates, pin=""):
    """Least mean delay into 16 loads, or a smaller stage within NEAR_BEST of it."""
    group = [found for found in candidates if found.input == pin]
    if not group:
        raise SizingError(f"no candidate with input {pin} switching")
    best = min(found.mean_16 for found in group)
    near = [found for found in group if found.mean_16 <= (1 + NEAR_BEST) * best]
    return min(near, key=lambda found: (found.size(), found.mean_16))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(candidates, picks, cells):
    """One line a candidate, marking the cell's stage and the rule's pick."""
    pins = inputs(candidates)
    first = f"{'Input':>5}  " if pins != [""] else ""
    blank = f"{'':>5}  " if pins != [""] else ""
    lines = [f"{first}{'PMOS um':>8} {'NMOS um':>8} {'Fingers':>7}   "
             f"{'into 4 loads, ps':^22}   {'into 16 loads, ps':^22}   {'Cin fF':>6}",
             f"{blank}{'':>8} {'':>8} {'':>7}   {'rise':>6} {'fall':>7} {'mean':>7}   "
             f"{'rise':>6} {'fall':>7} {'mean':>7}"]
    ordered = sorted(candidates, key=lambda found: pins.index(found.input))
    for found in ordered:
        marks = [word for word, group in (("cell", cells), ("rule", picks))
                 if any(found is other for other in group)]
        fingers = f"{found.fp}" if found.fp == found.fn else f"{found.fp}/{found.fn}"
        pin = f"{found.input:>5}  " if pins != [""] else ""
        lines.append(f"{pin}{found.wp:>8.2f} {found.wn:>8.2f} {fingers:>7}   "
                     f"{found.rise_4:>6.1f} {found.fall_4:>7.1f} {found.mean_4:>7.1f}   "
                     f"{found.rise_16:>6.1f} {found.fall_16:>7.1f} {found.mean_16:>7.1f}   "
                     f"{found.cin:>6.2f}" + (f"  {', '.join(marks)}" if marks else ""))
    return "\n".join(lines)


def report(deck, root, pdk_root, out):
    """Runs one deck and returns its printed table."""
    name = Path(deck).stem
    declaration = read_declaration(deck)
    source = cell.load(Path(root) / "cells", name)
    size = stage(source, declaration)
    output = run(deck, Path(out) / name, pdk_root)
    candidates = parse(output, source=str(deck))
    pins = inputs(candidates)
    cells = [chosen(candidates, size, pin) for pin in pins]
    picks = [pick(candidates, pin) for pin in pins]

    lines = [f"{name}, {declaration} stage at ss, schematic devices, "
             "loads of the cell's own input",
             table(candidates, picks, cells)]
    for pin, held, rule in zip(pins, cells, picks):
        switching = f" with input {pin} switching" if pin else ""
        if held is rule:
            lines.append(f"The rule takes the cell's stage{switching}.")
        else:
            lines.append(f"The rule takes {rule.label()}{switching}, "
                         f"the cell holds {held.label()}.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.sizing")
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)

    # Every deck runs, and a failed one fails the whole
    failed = 0
    for number, deck in enumerate(args.decks):
        if number:
            print()
        try:
            print(report(deck, args.root, args.pdk_root, args.out))
        except (SizingError, cell.CellError) as error:
            print(f"pecan.sizing: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

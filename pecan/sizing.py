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
FIGURES        = ("wp", "wn", "rise_4", "fall_4", "mean_4",
                  "rise_16", "fall_16", "mean_16", "cin")
MEAN_TOLERANCE = 1e-4          # relative, ngspice prints six digits
WIDTH_GRID     = 0.005         # um

TROUBLE = re.compile(r"error|timestep too small|singular|aborted|fatal|failed", re.I)
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Candidate:
    wp:      float        # output PMOS, um
    wn:      float        # output NMOS, um
    rise_4:  float        # ps
    fall_4:  float
    mean_4:  float
    rise_16: float
    fall_16: float
    mean_16: float
    cin:     float        # fF

    def widths(self):
        return (self.wp, self.wn)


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
# Parser
# ----------------------------------------------------------------------------

def parse(text, source="<sizing>"):
    candidates = []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        if line.strip() == END:
            if ended:
                raise SizingError(f"{where}: second end line")
            ended = True
            continue
        if line.startswith(f"{MARKER} "):
            if ended:
                raise SizingError(f"{where}: candidate after the end line")
            candidates.append(candidate(line, where))
            continue
        if TROUBLE.search(line):
            raise SizingError(f"{where}: ngspice says '{line.strip()}'")

    if not ended:
        raise SizingError(f"{source}: output stops before '{END}'")
    if not candidates:
        raise SizingError(f"{source}: no candidate")
    seen = set()
    for found in candidates:
        if found.widths() in seen:
            raise SizingError(f"{source}: candidate {found.wp:.2f}/{found.wn:.2f} um twice")
        seen.add(found.widths())
    return candidates


def candidate(line, where):
    values = {}
    for field in line.split()[1:]:
        name, equals, value = field.partition("=")
        if not equals or name not in FIGURES:
            raise SizingError(f"{where}: garbled field '{field}'")
        if name in values:
            raise SizingError(f"{where}: {name} given twice")
        if not NUMBER.match(value):
            raise SizingError(f"{where}: {name} is '{value}', not a number")
        number = float(value)
        if not math.isfinite(number) or number <= 0:
            raise SizingError(f"{where}: {name} is {value}")
        values[name] = number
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


# ----------------------------------------------------------------------------
# Cell under sizing
# ----------------------------------------------------------------------------

def output_stage(source):
    """Widths of the PMOS and NMOS whose drains are the cell's output."""
    outputs = {port.name for port in source.ports if port.direction == "output"}
    found = {}
    for device in source.devices:
        if device.drain in outputs or device.source in outputs:
            if device.kind in found:
                raise SizingError(f"{source.path}: more than one {device.kind} drives "
                                  f"{sorted(outputs)}")
            found[device.kind] = device.finger_width
    if set(found) != {"pmos", "nmos"}:
        raise SizingError(f"{source.path}: no output stage of one PMOS and one NMOS")
    return found["pmos"], found["nmos"]


def chosen(candidates, widths):
    for found in candidates:
        if all(abs(a - b) < WIDTH_GRID / 2 for a, b in zip(found.widths(), widths)):
            return found
    raise SizingError(f"output stage {widths[0]:.2f}/{widths[1]:.2f} um is no candidate "
                      "of the deck")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(candidates, pick):
    lines = [f"{'PMOS um':>8} {'NMOS um':>8}   {'into 4 loads, ps':^22}   "
             f"{'into 16 loads, ps':^22}   {'Cin fF':>6}",
             f"{'':>8} {'':>8}   {'rise':>6} {'fall':>7} {'mean':>7}   "
             f"{'rise':>6} {'fall':>7} {'mean':>7}"]
    for found in candidates:
        mark = "  cell" if found is pick else ""
        lines.append(f"{found.wp:>8.2f} {found.wn:>8.2f}   "
                     f"{found.rise_4:>6.1f} {found.fall_4:>7.1f} {found.mean_4:>7.1f}   "
                     f"{found.rise_16:>6.1f} {found.fall_16:>7.1f} {found.mean_16:>7.1f}   "
                     f"{found.cin:>6.2f}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.sizing")
    parser.add_argument("deck")
    parser.add_argument("--root", default=".")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    try:
        source = cell.load(Path(args.root) / "cells", name)
        output = run(args.deck, Path(args.out) / name, args.pdk_root)
        candidates = parse(output, source=args.deck)
        pick = chosen(candidates, output_stage(source))
    except (SizingError, cell.CellError) as error:
        print(f"pecan.sizing: {error}", file=sys.stderr)
        return 1
    print(f"{name} output stage at ss, schematic devices, loads of the buffer's input")
    print(table(candidates, pick))
    return 0


if __name__ == "__main__":
    sys.exit(main())

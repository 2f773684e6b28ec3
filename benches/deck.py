# ============================================================================
# deck.py        standalone run of a bench deck at one corner
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pecan import ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "pecan.limits.toml"
WORK   = ROOT / "build" / "bench"
OUTPUT = "ngspice.out"
TAIL   = 12                # lines of output quoted on a failure

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*error\b|\berror:|timestep too small|singular matrix"
                     r"|aborted|fatal|could not find|unknown (subckt|model|parameter)"
                     r"|no such (vector|variable|function)", re.I)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    figures: list              # (name, value) in the order printed
    folder:  Path
    seconds: float

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]


# ----------------------------------------------------------------------------
# Expected figures
# ----------------------------------------------------------------------------

def expected(bench, limits_path=LIMITS):
    """Figure names of the bench that the specification's rows judge."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"{limits_path}: {error}") from None

    names = []
    for spec in limits.get("spec", []):
        bench_name, _, figure = str(spec.get("figure", "")).partition(".")
        if bench_name == bench and figure and figure not in names:
            names.append(figure)
    if not names:
        raise DeckError(f"{limits_path}: no spec row takes a figure of bench {bench}")
    return names


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def assemble(deck_text, corner, netlists, pdk_root):
    """The deck with the corner's models, supply, temperature and cells after its title."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise DeckError("the deck has no title line")

    head = ["* ---- corner and cells, as sign-off supplies them ----"]
    head += corner.model_lines(pdk_root)
    for netlist in netlists:
        path = Path(netlist).resolve()
        if not path.is_file():
            raise DeckError(f"netlist {netlist} not found")
        head.append(f".include {path}")
    head.append("* ---- deck ----")
    return "\n".join([lines[0]] + head + lines[1:]) + "\n"


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def figures(lines, names, source):
    """Printed figures in order; fails on an ngspice error or a missing figure."""
    found = []
    for line in lines:
        if TROUBLE.search(line):
            raise DeckError(f"{source}: ngspice says '{line.strip()}'")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not ngspice.NUMBER.match(text):
            raise DeckError(f"{source}: garbled figure line '{line.strip()}'")
        value = float(text)
        if not math.isfinite(value):
            raise DeckError(f"{source}: {name} is {text}")
        found.append((name, value))

    printed = {name for name, _ in found}
    missing = [name for name in names if name not in printed]
    if missing:
        raise DeckError(f"{source}: no figure {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(deck, corner_name, netlists, folder=None, bench=None, limits=LIMITS,
        pdk_root=None, command="ngspice"):
    deck = Path(deck)
    bench = bench or deck.stem
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set")

    try:
        corner = ngspice.corners(limits)[corner_name]
    except KeyError:
        raise DeckError(f"{limits}: no corner {corner_name}") from None
    except (OSError, tomllib.TOMLDecodeError, ngspice.SimulationError) as error:
        raise DeckError(str(error)) from None
    names = expected(bench, limits)

    try:
        text = deck.read_text()
    except OSError as error:
        raise DeckError(f"deck {deck}: {error.strerror}") from None
    folder = Path(folder) if folder else WORK / f"{bench}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / ".spiceinit").write_text(ngspice.spiceinit(pdk_root))
    except ngspice.SimulationError as error:
        raise DeckError(str(error)) from None
    (folder / "deck.sp").write_text(assemble(text, corner, netlists, pdk_root))

    # Run
    start = time.monotonic()
    try:
        done = subprocess.run([command, "-b", "deck.sp"], cwd=folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        raise DeckError(f"cannot start {command}: {error}") from None
    seconds = time.monotonic() - start
    (folder / OUTPUT).write_text(done.stdout)

    lines = done.stdout.splitlines()
    source = f"{bench} at {corner.name}"
    if done.returncode != 0:
        tail = "\n".join("    " + line for line in lines[-TAIL:])
        raise DeckError(f"{source}: ngspice exit status {done.returncode}, "
                        f"output in {folder / OUTPUT}\n{tail}")
    return Result(figures(lines, names, source), folder, seconds)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", action="append", default=[], required=True,
                        help="cell netlist to include, once for each file")
    parser.add_argument("--bench", help="bench name (default: the deck's stem)")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/bench/BENCH_CORNER)")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    args = parser.parse_args(argv)

    try:
        result = run(args.deck, args.corner, args.netlist, args.folder, args.bench, args.limits)
    except DeckError as error:
        print(f"deck: FAIL {error}", file=sys.stderr)
        return 1

    for name, value in result.figures:
        print(f"{name} = {value:.12g}")
    print(f"deck: {args.deck.name} at {args.corner} in {result.seconds:.1f} s, "
          f"output in {result.folder / OUTPUT}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

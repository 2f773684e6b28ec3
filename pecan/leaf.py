# ============================================================================
# leaf.py        clock leaf deck, read and judged against the slew bound
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from pecan import sizing


class LeafError(Exception):
    pass


# The block's clock-pin slew bound at tt, signoff's clock_slew_ps bar for
# ihp-sg13g2. signoff/lag.limits.toml does not tighten it, so no project
# file holds the figure.
BOUND_PS = 150.0

DRIVERS  = ("pecan_hv_buf_4", "pecan_hv_buf_8")      # smallest drive first
FIGURES  = ("slew_rise", "slew_fall", "delay_rise", "delay_fall")
REPORT   = "leaf_report.txt"


@dataclass(frozen=True)
class Leaf:
    driver:     str
    slew_rise:  float        # ps, 20 % to 80 % at the CLK pins
    slew_fall:  float
    delay_rise: float        # ps, input 50 % to CLK pins 50 %
    delay_fall: float

    @property
    def worst(self):
        return max(self.slew_rise, self.slew_fall)

    @property
    def worst_edge(self):
        return "rise" if self.slew_rise >= self.slew_fall else "fall"

    def margin(self, bound=BOUND_PS):
        return bound - self.worst

    def meets(self, bound=BOUND_PS):
        return self.worst <= bound


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parse(text, source="<leaf>"):
    """Leaves of the deck's output, smallest drive first."""
    leaves = [leaf(line, where)
              for line, where in sizing.marked(text, source, "driver", LeafError)]
    found = {}
    for entry in leaves:
        if entry.driver in found:
            raise LeafError(f"{source}: driver {entry.driver} twice")
        found[entry.driver] = entry
    missing = [name for name in DRIVERS if name not in found]
    if missing:
        raise LeafError(f"{source}: no line for {', '.join(missing)}")
    return [found[name] for name in DRIVERS]


def leaf(line, where):
    values = sizing.fields(line, where, ("driver",) + FIGURES, LeafError)
    for name, value in values.items():
        if name != "driver":
            values[name] = sizing.positive(name, value, where, LeafError)
        elif value not in DRIVERS:
            raise LeafError(f"{where}: driver '{value}' is not one of {', '.join(DRIVERS)}")
    missing = [name for name in ("driver",) + FIGURES if name not in values]
    if missing:
        raise LeafError(f"{where}: no {', '.join(missing)}")
    return Leaf(**values)


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

def judge(leaves, bound=BOUND_PS):
    """The smallest drive whose worst slew meets the bound."""
    if not leaves:
        raise LeafError("no driver to judge")
    unknown = [entry.driver for entry in leaves if entry.driver not in DRIVERS]
    if unknown:
        raise LeafError(f"driver {', '.join(unknown)} is not one of {', '.join(DRIVERS)}")
    for entry in sorted(leaves, key=lambda entry: DRIVERS.index(entry.driver)):
        if entry.meets(bound):
            return entry
    worst = ", ".join(f"{entry.driver} {entry.worst:.1f} ps" for entry in leaves)
    raise LeafError(f"no driver meets the {bound:g} ps clock slew bound: {worst}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(leaves, pick, bound=BOUND_PS):
    lines = [f"{'driver':<16} {'slew rise':>10} {'slew fall':>10} {'worst':>7} {'edge':>5} "
             f"{'margin':>7} {'delay rise':>11} {'delay fall':>11}"]
    for entry in leaves:
        mark = "  leaf" if entry is pick else ""
        lines.append(f"{entry.driver:<16} {entry.slew_rise:>10.1f} {entry.slew_fall:>10.1f} "
                     f"{entry.worst:>7.1f} {entry.worst_edge:>5} {entry.margin(bound):>7.1f} "
                     f"{entry.delay_rise:>11.1f} {entry.delay_fall:>11.1f}{mark}")
    return "\n".join(lines)


def report(leaves, bound=BOUND_PS):
    """Report lines, and the leaf buffer or None."""
    try:
        pick = judge(leaves, bound)
    except LeafError as error:
        pick, closing = None, f"no leaf buffer: {error}"
    else:
        closing = (f"leaf buffer: {pick.driver}, worst slew {pick.worst:.1f} ps, "
                   f"margin {pick.margin(bound):.1f} ps to {bound:g} ps")
    heading = (f"clock leaf, slews at the CLK pins from 20 % to 80 % against {bound:g} ps, "
               "figures in ps")
    return [heading, table(leaves, pick, bound), closing], pick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.leaf")
    parser.add_argument("deck")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--out", default="build/leaf")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        output = sizing.run(args.deck, out / Path(args.deck).stem, args.pdk_root)
        leaves = parse(output, source=args.deck)
    except (sizing.SizingError, LeafError) as error:
        print(f"pecan.leaf: {error}", file=sys.stderr)
        return 1

    lines, pick = report(leaves)
    (out / REPORT).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if pick is None:
        print(f"pecan.leaf: {args.deck}: no driver meets {BOUND_PS:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

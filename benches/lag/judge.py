# ============================================================================
# judge.py        lag fmax against the specification's rows
# ============================================================================

import argparse
import contextlib
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fmax  # noqa: E402

FIGURE = "lag.fmax_mhz"
LINE   = re.compile(r"fmax_mhz = (\d+\.\d+)")


class JudgeError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    corner:  str
    minimum: float
    maximum: float
    stretch: bool

    def met(self, value):
        return self.minimum <= value <= self.maximum

    def bound(self):
        parts = []
        if self.minimum > float("-inf"):
            parts.append(f"min {self.minimum:g}")
        if self.maximum < float("inf"):
            parts.append(f"max {self.maximum:g}")
        return ", ".join(parts)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def rows(text, source="<limits>"):
    """One row for each corner of each lag.fmax_mhz spec row."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise JudgeError(f"{source}: {error}")

    found = []
    for spec in limits.get("spec", []):
        if spec.get("figure") != FIGURE:
            continue
        name = spec.get("name", "?")
        if "min" not in spec and "max" not in spec:
            raise JudgeError(f"{source}: row {name} has no min or max")
        corners = spec.get("corners")
        if not corners:
            raise JudgeError(f"{source}: row {name} names no corner")
        for corner in corners:
            found.append(Row(name, corner, float(spec.get("min", float("-inf"))),
                             float(spec.get("max", float("inf"))), bool(spec.get("stretch"))))
    if not found:
        raise JudgeError(f"{source}: no row of {FIGURE}")
    return found


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def measure(corner, work):
    """fmax of one corner from the lag bench, with the lines it printed."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = fmax.main(["--corner", corner, "--work", str(Path(work) / corner)], environ={})
    lines = output.getvalue().splitlines()
    figures = [LINE.fullmatch(line) for line in lines if line.startswith("fmax_mhz")]
    if status != 0 or len(figures) != 1 or figures[0] is None:
        failure = next((line for line in lines if "FAIL" in line), "no figure printed")
        raise JudgeError(f"bench at {corner}: {failure}")
    return float(figures[0][1]), lines


def verdicts(table, values):
    """(line, gates) for each row, from the figure of each corner."""
    found = []
    for row in table:
        value = values[row.corner]
        met = row.met(value)
        if row.stretch:
            word = "met" if met else "not met"
            found.append((f"lag fmax: stretch {row.name} {value:.2f} MHz at {row.corner}, "
                          f"{row.bound()}, {word}", False))
        else:
            word = "PASS" if met else "FAIL"
            found.append((f"lag fmax: {word} {row.name} {value:.2f} MHz at {row.corner}, "
                          f"{row.bound()}", not met))
    return found


def main(argv=None, measure=measure):
    parser = argparse.ArgumentParser(prog="python3 benches/lag/judge.py")
    parser.add_argument("limits")
    parser.add_argument("--work", default=str(fmax.WORK))
    args = parser.parse_args(argv)

    try:
        try:
            text = Path(args.limits).read_text()
        except FileNotFoundError:
            raise JudgeError(f"{args.limits}: limits file missing")
        table = rows(text, args.limits)
        values = {}
        for corner in dict.fromkeys(row.corner for row in table):
            values[corner], lines = measure(corner, args.work)
            for line in lines:
                print(line)
    except JudgeError as error:
        print(f"lag fmax: FAIL {error}")
        return 1

    failed = False
    for line, fails in verdicts(table, values):
        print(line)
        failed |= fails
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

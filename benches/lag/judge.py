# ============================================================================
# judge.py        lag fmax against the block's clock period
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

GOAL = re.compile(r"lag_fmax_(\w+)_mhz")
LINE = re.compile(r"fmax_mhz = (\d+\.\d+)")


class JudgeError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    corner:  str                     # library corner, tt or ss
    minimum: float                   # MHz; None for a figure recorded without a bound

    def met(self, value):
        return self.minimum is None or value >= self.minimum


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def rows(text, source="<limits>"):
    """One row for each fmax goal, the slow corner's bound by the clock's period."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise JudgeError(f"{source}: {error}")

    # Corner names such as ss_3p00V_125C lead with the library corner
    roles = {entry.get("role"): str(entry.get("name", "")).split("_")[0]
             for entry in limits.get("corner", [])}
    if "slow" not in roles:
        raise JudgeError(f"{source}: no corner with role slow")
    clocks = limits.get("timing", {}).get("clock", [])
    if len(clocks) != 1:
        raise JudgeError(f"{source}: {len(clocks)} clocks, the lag has one")
    period = clocks[0].get("period_ns")
    if not isinstance(period, (int, float)) or period <= 0:
        raise JudgeError(f"{source}: clock {clocks[0].get('name', '?')} has no period_ns")

    found = []
    for goal in limits.get("goal", []):
        match = GOAL.fullmatch(str(goal.get("figure", "")))
        if match:
            corner = match[1]
            bound = 1000.0 / period if corner == roles["slow"] else None
            found.append(Row(match[0], corner, bound))
    if not any(row.minimum is not None for row in found):
        raise JudgeError(f"{source}: no goal lag_fmax_{roles['slow']}_mhz at the slow corner")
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
        if row.minimum is None:
            found.append((f"lag fmax: {row.name} {value:.2f} MHz at {row.corner}, "
                          "recorded without a bound", False))
        else:
            word = "PASS" if row.met(value) else "FAIL"
            found.append((f"lag fmax: {word} {row.name} {value:.2f} MHz at {row.corner}, "
                          f"min {row.minimum:g}", not row.met(value)))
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

# ============================================================================
# area.py        cell area from the LEF against the area rows
# ============================================================================

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


class AreaError(Exception):
    pass


MACRO = re.compile(r"^MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")
FIGURE = re.compile(r"^([A-Za-z0-9_]+)\.area_um2$")


@dataclass(frozen=True)
class Result:
    row:     str
    cell:    str
    area:    float
    maximum: float

    @property
    def passed(self):
        return self.area <= self.maximum + 1e-9


def read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise AreaError(f"{path}: {what} missing")


def lef_sizes(text, source="<lef>"):
    sizes, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        macro = MACRO.match(line)
        if macro:
            current = macro.group(1)
            continue
        if current and line.strip().startswith("SIZE"):
            size = SIZE.match(line)
            try:
                width, height = float(size.group(1)), float(size.group(2))
            except (AttributeError, ValueError):
                raise AreaError(f"{source}:{number}: SIZE of {current} does not parse")
            sizes[current] = (width, height)
            current = None
    if not sizes:
        raise AreaError(f"{source}: no MACRO with a SIZE")
    return sizes


def area_rows(text, source="<limits>"):
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{source}: {error}")
    rows = []
    for spec in limits.get("spec", []):
        figure = FIGURE.match(spec.get("figure", ""))
        if not figure or spec.get("stretch"):
            continue
        if "max" not in spec:
            raise AreaError(f"{source}: area row {spec.get('name')} has no max")
        rows.append((spec["name"], figure.group(1), float(spec["max"])))
    if not rows:
        raise AreaError(f"{source}: no area rows")
    return rows


def judge(limits_path, lef_path):
    sizes = lef_sizes(read(lef_path, "LEF"), str(lef_path))
    results, unbuilt = [], []
    for name, cell, maximum in area_rows(read(limits_path, "limits file"), str(limits_path)):
        if cell not in sizes:
            unbuilt.append(name)
            continue
        width, height = sizes[cell]
        results.append(Result(name, cell, round(width * height, 6), maximum))
    return results, unbuilt


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.area")
    parser.add_argument("limits")
    parser.add_argument("lef")
    args = parser.parse_args(argv)
    try:
        results, unbuilt = judge(args.limits, args.lef)
    except AreaError as error:
        print(f"pecan.area: {error}", file=sys.stderr)
        return 1

    print(f"{'row':<14} {'cell':<20} {'area um2':>9} {'max um2':>8}  verdict")
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        print(f"{result.row:<14} {result.cell:<20} {result.area:>9.4f} "
              f"{result.maximum:>8.2f}  {verdict}")
    if unbuilt:
        print(f"not drawn, held in signoff/pending: {', '.join(unbuilt)}")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
